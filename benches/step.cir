* DIBOR response to a core-rail step
.include macro.inc
.include drivers.inc
.include code.inc
vtmsel tmsel 0 dc 0

* power-up, then a step from 1.20 to 1.00 V with a 10 ns edge at 80 us
vsa vdda_s 0 dc 0 pwl(0 0 10u {vdd})
vsc vddc_s 0 dc 0 pwl(0 0 10u {vcore} 80u {vcore} 80.01u 1.0)

.control
set num_threads=1
save v(rst_n) v(half)
tran 1n 80.5u 0 100n uic
meas tran released_ratio find v(rst_n) at=79.9u
meas tran asserted when v(rst_n)=v(half) fall=1 from=80u
let delay_ns = (asserted - 80u) * 1e9
echo "delay_ns = $&delay_ns"
.endc
