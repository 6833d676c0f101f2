startup: reference core from an always-on edge
.include ../cells/vref.sp
.include ../cells/amp.sp
.include ../cells/iout.sp
.include ../cells/bias.sp
.include ../cells/comp.sp
.include ../cells/ready.sp


* Always-on edge, 0 to vdd in 1 us
vdda vdda 0 pwl 0 0 1u {vdd}

* Reference core
xref vdda 0 vref ibamp vref
xamp vdda 0 vref vzt ibamp amp
xout vdda 0 vzt iref iout
xbias vdda 0 iref itail i2 iok bias

* Comparator on vref and a tap above it, through the string's source impedance
vtap tapsource 0 {vcore*0.7}
rtap tapsource tap 30k
vmtail itail itailcomp 0
xcomp vdda 0 tap vref itailcomp i2 low comp
xready vdda 0 iok low vref rst_req ready

.control
set num_threads=1
save vref vzt i(vmtail)
tran 20n 60u 0 50n uic

* Find the last time the tail current leaves a 5 % band about its final value
let current = i(vmtail)
let final = current[length(current) - 1]
let outside = abs(current - final) gt 0.05 * abs(final)
let index = length(current) - 1
while index > 0
  if outside[index] > 0
    break
  end
  let index = index - 1
end
let settle_us = time[index] * 1e6

* Flag a core left in its zero-current state
if abs(final) < 5e-6
  let settle_us = 1000
end
let final_ua = final * 1e6
let vref_v = vref[length(vref) - 1]
echo "final_ua = $&final_ua"
echo "vref_v = $&vref_v"
echo "settle_us = $&settle_us"
.endc
.end
