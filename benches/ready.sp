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

* case 3: 1 ms ramp to 3.3 V with the reference and bias mirrors in place
vdda3 vdda3 0 pwl(0 0 1m 3.3)
xref3 vdda3 0 vref3 ibamp3 vref
xamp3 vdda3 0 vref3 vzt3 ibamp3 amp
xiout3 vdda3 0 vzt3 iref3 iout
xbias3 vdda3 0 iref3 itail3 i23 iok3 bias
rtail3 itail3 0 500k
ri23 i23 0 500k
vlow3 lows3 0 0
rlow3 lows3 low3 10k
xready3 vdda3 0 iok3 low3 vref3 rst_req3 ready

* wire loads of the macro on vref and iok
xwvref1 vref1 0 cparasitic c=40f
xwvref2 vref2 0 cparasitic c=40f
xwvref3 vref3 0 cparasitic c=40f
xwiok2 iok2 0 cparasitic c=30f
xwiok3 iok3 0 cparasitic c=30f

* outbuf input as the load
xload1 vdda1 0 vdda1 rst_req1 out1 outbuf
xload2 vdda2 0 vdda2 rst_req2 out2 outbuf
xload3 vdda3 0 vdda3 rst_req3 out3 outbuf

.control
set num_threads=1
save v(vdda1) v(vdda2) v(vdda3) v(rst_req1) v(rst_req2) v(rst_req3) v(vref3)
tran 20n 1m 0 1u uic

* margins of rst_req above 70 % of its own rail, from vdda = 0.3 V
* Below 0.3 V the keeper's RC lag alone is comparable to the margin.
let margin1 = v(rst_req1) - 0.7*v(vdda1)
let margin2 = v(rst_req2) - 0.7*v(vdda2)
let release3 = v(rst_req3) - 0.5*v(vdda3)

echo "ready: case 1, no bias, ramp to 3.6 V"
meas tran worst1 min margin1 from=8.3u to=1m
echo "ready: case 2, bias present, checked below 2.5 V"
meas tran worst2 min margin2 from=8.3u to=69.4u
echo "ready: case 3, 1 ms ramp to 3.3 V"
meas tran t_release when release3=0 fall=1 td=100u
meas tran vrelease find v(vdda3) at=t_release
meas tran vref_release find v(vref3) at=t_release
echo "ready: vref $&vref_release V at the release"

let early = (worst1 lt 0) + (worst2 lt 0)
echo "early_errors = $&early"
echo "vdda_release_v = $&vrelease"
.endc
.end
