ready: reset request through always-on rail ramps
.include ../cells/vref.sp
.include ../cells/amp.sp
.include ../cells/iout.sp
.include ../cells/bias.sp
.include ../cells/ready.sp
.include ../cells/outbuf.sp

* case 1: 100 us ramp to 3.6 V, bias mirrors cut from ready, comparator output floating at mid-rail
vdda1 vdda1 0 pwl(0 0 100u 3.6)
xref1 vdda1 0 vref1 ibamp1 vref
xamp1 vdda1 0 vref1 vzt1 ibamp1 amp
xiout1 vdda1 0 vzt1 iref1 iout
xbias1 vdda1 0 iref1 itail1 i21 iokcut1 bias
rtail1 itail1 0 500k
ri21 i21 0 500k
rcut1 iokcut1 0 500k
rlow1a vdda1 low1 10meg
rlow1b low1 0 10meg
xready1 vdda1 0 iok1 low1 vref1 rst_req1 ready

* case 2: the same ramp with the reference and bias mirrors in place
vdda2 vdda2 0 pwl(0 0 100u 3.6)
xref2 vdda2 0 vref2 ibamp2 vref
xamp2 vdda2 0 vref2 vzt2 ibamp2 amp
xiout2 vdda2 0 vzt2 iref2 iout
xbias2 vdda2 0 iref2 itail2 i22 iok2 bias
rtail2 itail2 0 500k
ri22 i22 0 500k
vlow2 lows2 0 0
rlow2 lows2 low2 10k
xready2 vdda2 0 iok2 low2 vref2 rst_req2 ready

* wire loads of the macro on vref and iok
xwvref1 vref1 0 cparasitic c=40f
xwvref2 vref2 0 cparasitic c=40f
xwiok2 iok2 0 cparasitic c=30f

* outbuf input as the load
xload1 vdda1 0 vdda1 rst_req1 out1 outbuf
xload2 vdda2 0 vdda2 rst_req2 out2 outbuf

.control
set num_threads=1
save v(vdda1) v(vdda2) v(rst_req1) v(rst_req2)
tran 20n 1m 0 1u uic

* margins of rst_req above 70 % of its own rail, from vdda = 0.3 V
* Below 0.3 V the keeper's RC lag alone is comparable to the margin.
let margin1 = v(rst_req1) - 0.7*v(vdda1)
let margin2 = v(rst_req2) - 0.7*v(vdda2)

echo "ready: case 1, no bias, ramp to 3.6 V"
meas tran worst1 min margin1 from=8.3u to=1m
echo "ready: case 2, bias present, checked below 2.5 V"
meas tran worst2 min margin2 from=8.3u to=69.4u

let early = (worst1 lt 0) + (worst2 lt 0)
echo "early_errors = $&early"
.endc
.end
