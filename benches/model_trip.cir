* DIBOR trimmed falling trip for the model bench
.include macro.inc
.include drivers.inc
.include code.inc

* rails
* From the operating point in normal mode the core rail falls at 5 mV/us through the window in
* which the trimmed falling trip lies at every corner.
vsa vdda_s 0 dc {vdd}
vsc vddc_s 0 dc 1.13 pwl(0 1.13 2u 1.13 22u 1.03)
vtmsel tmsel 0 dc 0

.control
set num_threads=1
save v(rst_n) v(half) v(vddc)
* The step is capped at 250 ns, as in the trip bench, to keep steps out of the output stage's edge.
tran 5n 22u 0 250n

* reset released before the window
meas tran settled_ratio find v(rst_n) at=1.9u
meas tran settled_rail find v(vddc) at=1.9u
let released_ratio = settled_ratio / settled_rail
echo "released_ratio = $&released_ratio"
if released_ratio < 0.7
  echo "model_trip: reset is not released before the window"
  quit 1
end

* the rail where rst_n crosses half of it
meas tran t_falling when v(rst_n)=v(half) fall=1 from=2u to=22u
meas tran falling_v find v(vddc) at=t_falling
.endc
