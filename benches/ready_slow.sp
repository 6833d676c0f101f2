ready_slow: reset request release on a 1 ms always-on ramp
.include ../cells/vref.sp
.include ../cells/amp.sp
.include ../cells/iout.sp
.include ../cells/bias.sp
.include ../cells/ready.sp
.include ../cells/outbuf.sp

* 1 ms ramp to 3.3 V with the reference and bias mirrors in place
vdda vdda 0 pwl(0 0 1m 3.3)
xref vdda 0 vref ibamp vref
xamp vdda 0 vref vzt ibamp amp
xiout vdda 0 vzt iref iout
xbias vdda 0 iref itail i2 iok bias
rtail itail 0 500k
ri2 i2 0 500k
vlows lows 0 0
rlow lows low 10k
xready vdda 0 iok low vref rst_req ready

* wire loads of the macro on vref and iok
xwvref vref 0 cparasitic c=40f
xwiok iok 0 cparasitic c=30f

* outbuf input as the load
xload vdda 0 vdda rst_req out outbuf

.control
set num_threads=1
save v(vdda) v(rst_req) v(vref)
tran 20n 1m 0 1u uic

* level of vdda where rst_req falls below half of it
let release = v(rst_req) - 0.5*v(vdda)
meas tran t_release when release=0 fall=1 td=100u
meas tran vrelease find v(vdda) at=t_release
meas tran vref_release find v(vref) at=t_release
echo "ready_slow: vref $&vref_release V at the release"
echo "vdda_release_v = $&vrelease"
.endc
.end
