* DIBOR response to a core-rail step
.include macro.inc
.include drivers.inc
.include code.inc
vtmsel tmsel 0 dc 0

* power-up, then a step from 1.20 to 1.00 V with a 10 ns edge at 55 us
vsa vdda_s 0 dc 0 pwl(0 0 10u {vdd})
vsc vddc_s 0 dc 0 pwl(0 0 10u {vcore} 55u {vcore} 55.01u 1.0)

.control
set num_threads=1
save v(rst_n) v(half) v(vddc)
* The step is capped at 250 ns. With 500 ns a step could land inside the output stage's edge,
* where Newton's iteration failed outright (at -40 C, as reset released).
tran 1n 55.5u 0 250n uic

* reset released before the step
* A macro still held in reset at the step would show no response, so the run fails then.
meas tran held_level find v(rst_n) at=54.9u
meas tran rail_level find v(vddc) at=54.9u
let released_ratio = held_level / rail_level
echo "released_ratio = $&released_ratio"
if released_ratio < 0.7
  echo "step: reset is not released before the step"
  quit 1
end

* response from the start of the edge
meas tran asserted when v(rst_n)=v(half) fall=1 from=55u
let delay_ns = (asserted - 55u) * 1e9
echo "delay_ns = $&delay_ns"
.endc
