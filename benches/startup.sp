startup: reference core from an always-on edge
.include ../cells/vref.sp
.include ../cells/amp.sp
.include ../cells/iout.sp
.include ../cells/bias.sp

* Always-on edge, 0 to vdd in 1 us
vdda vdda 0 pwl 0 0 1u {vdd}
xref vdda 0 vref ibamp vref
xamp vdda 0 vref vzt ibamp amp
xout vdda 0 vzt iref iout
xbias vdda 0 iref itail i2 iok bias

* Loads ramp with the rail, as the comparator and ready sensor would
vtail itail tailnode 0
vtailnode tailnode 0 pwl 0 0 1u {vdd-1.5}
vi2 i2 0 pwl 0 0 1u 1.0
vok iok 0 pwl 0 0 1u 1.0

.control
set num_threads=1
save vref vzt i(vtail)
tran 20n 60u 0 50n uic

* Find the last time itail leaves a 5 % band about its final value
let current = i(vtail)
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
