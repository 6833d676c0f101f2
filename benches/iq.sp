DIBOR quiescent current
.include macro.inc
.include drivers.inc

* mid code, normal mode
.param trimcode=16
.include code.inc
vtmsel tmsel 0 dc 0
vsa vdda_s 0 dc {vdd} pwl(0 0 10u {vdd})
vsc vddc_s 0 dc {vcore} pwl(0 0 10u {vcore})

.control
set num_threads=1
save i(vsa) i(vsc) v(rst_n)

* power up with the mid code, then idle
tran 2n 80u 0 500n uic
meas tran idda avg i(vsa) from=60u to=80u
meas tran iddc avg i(vsc) from=60u to=80u
meas tran rst_n_v find v(rst_n) at=80u
let vdda_ua = -idda * 1e6
let vddc_ua = -iddc * 1e6
let total_ua = vdda_ua + vddc_ua
echo "vdda_ua = $&vdda_ua"
echo "vddc_ua = $&vddc_ua"
echo "total_ua = $&total_ua"
.endc
.end
