refmc: reference core under mismatch, drift and start-up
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
save vref i(vmtail)

* Settle at 27 C and 85 C, and take their values 40 us on
* Operating points of this circuit fail to converge in some samples, so transients are used.
option temp=27
tran 100n 40u 0 200n uic
let vref_typ_v = vref[length(vref) - 1]
let current = i(vmtail)
let itail_typ_ua = current[length(current) - 1] * 1e6
echo "vref_typ_v = $&vref_typ_v"
echo "itail_typ_ua = $&itail_typ_ua"
option temp=85
tran 100n 40u 0 200n uic
let vref_hot_v = vref[length(vref) - 1]
let current = i(vmtail)
let itail_hot_ua = current[length(current) - 1] * 1e6
echo "vref_hot_v = $&vref_hot_v"
echo "itail_hot_ua = $&itail_hot_ua"

* Start up at -40 C from all nodes at 0 V, and take the cold values 50 us on
option temp=-40
tran 20n 50u 0 50n uic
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
if abs(final) < 5e-6
  let settle_us = 1000
end
let itail_cold_ua = final * 1e6
let vref_cold_v = vref[length(vref) - 1]
echo "settle_us = $&settle_us"
echo "vref_cold_v = $&vref_cold_v"
echo "itail_cold_ua = $&itail_cold_ua"
.endc
.end
