burst: reference during a 3.6 to 3.0 V always-on step
.include ../cells/vref.sp
.include ../cells/amp.sp
.include ../cells/iout.sp
.include ../cells/bias.sp
.include ../cells/comp.sp
.include ../cells/ready.sp


* Power up from 0 V, then step the rail down and back with 100 ns edges
vdda vdda 0 pwl(0 0 1u 3.6 40u 3.6 40.1u 3.0 42.1u 3.0 42.2u 3.6)

* Reference core
xref vdda 0 vref ibamp vref
xamp vdda 0 vref vzt ibamp amp
xout vdda 0 vzt iref iout
xbias vdda 0 iref itail i2 iok bias

* Comparator on vref and the tap of a 1.12 V core rail, through the string's source impedance
.param vrail=1.12
vtap tapsource 0 {vrail*0.7}
rtap tapsource tap 30k
vmtail itail itailcomp 0
xcomp vdda 0 tap vref itailcomp i2 low comp
xready vdda 0 iok low vref rst_req ready

.control
set num_threads=1
save vref vdda i(vmtail)
tran 20n 52u 0 20n uic

* Take the settled vref just before the step
meas tran vref_before avg vref from=39u to=40u
meas tran vref_low min vref from=40u to=52u
meas tran vref_high max vref from=40u to=52u
meas tran vref_end avg vref from=51.5u to=52u
let drop_mv = 1e3 * (vref_before - vref_low)
let rise_mv = 1e3 * (vref_high - vref_before)
let tail_mv = 1e3 * (vref_end - vref_before)
let vref_step_mv = max(drop_mv, rise_mv)
echo "vref_v = $&vref_before"
echo "drop_mv = $&drop_mv"
echo "rise_mv = $&rise_mv"
echo "tail_mv = $&tail_mv"
echo "vref_step_mv = $&vref_step_mv"
.endc
.end
