ready: reset request through always-on rail ramps
.include ../cells/ready.sp

* case 1: 100 us ramp to 3.6 V, no bias, comparator output floating at mid-rail
vdda1 vdda1 0 pwl(0 0 100u 3.6)
iok1 vdda1 iok1 0
vref1 vrefs1 0 0.8
rref1 vrefs1 vref1 10k
cref1 vref1 0 2p
rlow1a vdda1 low1 10meg
rlow1b low1 0 10meg
xready1 vdda1 0 iok1 low1 vref1 rst_req1 ready

* case 2: the same ramp with iok present once the bias mirrors have headroom
vdda2 vdda2 0 pwl(0 0 100u 3.6)
iok2 vdda2 iok2 pwl(0 0 13.9u 0 27.8u 2u)
vref2 vrefs2 0 0.8
rref2 vrefs2 vref2 10k
cref2 vref2 0 2p
vlow2 lows2 0 0
rlow2 lows2 low2 10k
xready2 vdda2 0 iok2 low2 vref2 rst_req2 ready

* case 3: 1 ms ramp to 3.3 V, iok turns on at 2.2 V
vdda3 vdda3 0 pwl(0 0 1m 3.3)
iok3 vdda3 iok3 pwl(0 0 666.7u 0 667.7u 2u)
vref3 vrefs3 0 0.8
rref3 vrefs3 vref3 10k
cref3 vref3 0 2p
vlow3 lows3 0 0
rlow3 lows3 low3 10k
xready3 vdda3 0 iok3 low3 vref3 rst_req3 ready

* outbuf input as the load
xload1 vdda1 0 vdda1 rst_req1 out1 outbuf
xload2 vdda2 0 vdda2 rst_req2 out2 outbuf
xload3 vdda3 0 vdda3 rst_req3 out3 outbuf
.include ../cells/outbuf.sp

.control
set num_threads=1
tran 20n 1m 0 100n

* margins of rst_req above 70 % of its own rail, from vdda = 0.3 V
* Below 0.3 V the keeper's RC lag alone is comparable to the margin.
let margin1 = v(rst_req1) - 0.7*v(vdda1)
let margin2 = v(rst_req2) - 0.7*v(vdda2)
let release3 = v(rst_req3) - 0.5*v(vdda3)

echo "case 1: no bias, ramp to 3.6 V"
meas tran worst1 min margin1 from=8.3u to=1m
meas tran worst1_at min_at margin1 from=8.3u to=1m
echo "case 2: bias present, checked below 2.5 V"
meas tran worst2 min margin2 from=8.3u to=69.4u
meas tran vdda_release2 find v(vdda2) when margin2=0 fall=1 td=8.3u
echo "case 2 releases at vdda $&vdda_release2 V"
echo "case 3: 1 ms ramp, iok from 2.2 V"
meas tran t_release when release3=0 fall=1 td=100u
meas tran vrelease find v(vdda3) when release3=0 fall=1 td=100u

let early = (worst1 lt 0) + (worst2 lt 0)
echo "early_errors = $&early"
echo "vdda_release_v = $&vrelease"
.endc
.end
