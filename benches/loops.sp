loops: phase margin of the zero-TC amplifier
.include ../cells/vref.sp
.include ../cells/amp.sp
.include ../cells/iout.sp
.include ../cells/bias.sp

* Reference core and real load
vdda vdda 0 {vdd}
xref vdda 0 vref ibamp vref
xout vdda 0 vout iref iout
xbias vdda 0 iref itail i2 iok bias
vtail itail 0 {vdd-1.5}
vi2 i2 0 1.0
vok iok 0 1.0

* Open the loop at the op-amp's inverting gate, so the divider still loads the output
* A 1 MH choke closes the loop at DC only, and the 1 F capacitor injects the test signal.
xcore vdda 0 vref fbgate vout ibamp amp_core
xdiv vout fb 0 amp_divider
lbreak fb fbgate 1meg
cbreak fbgate vinj 1
vinj vinj 0 dc 0 ac 1

.nodeset v(xref.pg)={vdd-0.8} v(xref.n1)=0.5 v(vref)=0.8
.nodeset v(vout)=1.1 v(fb)=0.8 v(xcore.tail)=1.9 v(xcore.x)=0.6 v(xcore.y)=0.6

.control
set num_threads=1
op
ac dec 20 10 1g

* Loop gain is the returned signal over the injected one
let gain = -v(fb) / v(fbgate)
let gain_db = db(gain)
let phase_deg = 180 * cph(gain) / pi
meas ac unity_hz when gain_db=0 fall=1
meas ac crossing_phase find phase_deg when gain_db=0 fall=1
let pm_min_deg = 180 + crossing_phase
let dc_gain_db = gain_db[0]
let dc_phase_deg = phase_deg[0]
echo "dc_phase_deg = $&dc_phase_deg"
echo "dc_gain_db = $&dc_gain_db"
echo "unity_hz = $&unity_hz"
echo "pm_min_deg = $&pm_min_deg"
.endc
.end
