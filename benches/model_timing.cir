* Model parameters of the delays and the ready levels
.include model_path.inc

.control
set num_threads=1

* centre the tap steps on vref
op
let vref_v = v(vref)
set vref_value = $&vref_v
alterparam center = $vref_value
reset

* tap steps, then the always-on ramps, on one transient from the operating point
save v(vtap) v(low) v(rst_req) v(rst_n) v(vdda) v(vddc) v(xready.railgood) v(xready.currentbad) v(xoutbuf.hold)
tran 1n 150u 0 100n
let half_rail = v(vdda)[0] / 2
let half_core = v(vddc)[0] / 2

* comparator, request and output delays
meas tran low_up when v(low)=half_rail rise=1 from=1u to=2u
meas tran request_up when v(rst_req)=half_rail rise=1 from=1u to=2u
meas tran output_down when v(rst_n)=half_core fall=1 from=1u to=2u
meas tran low_down when v(low)=half_rail fall=1 from=3u to=4u
meas tran request_down when v(rst_req)=half_rail fall=1 from=3u to=4u
meas tran output_up when v(rst_n)=half_core rise=1 from=3u to=4u
let comp_fall_delay = (low_up - 1.001u) * 1e9
let request_assert_delay = (request_up - low_up) * 1e9
let out_assert_delay = (output_down - request_up) * 1e9
let comp_rise_delay = (low_down - 3.001u) * 1e9
let request_release_delay = (request_down - low_down) * 1e9
let out_release_delay = (output_up - request_down) * 1e9
echo "model: run comp_fall_delay $&comp_fall_delay"
echo "model: run comp_rise_delay $&comp_rise_delay"
echo "model: run request_assert_delay $&request_assert_delay"
echo "model: run request_release_delay $&request_release_delay"
echo "model: run out_assert_delay $&out_assert_delay"
echo "model: run out_release_delay $&out_release_delay"

* ready levels and delay
let rail_mid = v(vdda) / 2
meas tran rail_fail when v(xready.railgood)=rail_mid fall=1 from=8u to=20u
meas tran rail_good when v(xready.railgood)=rail_mid rise=1 from=20u
meas tran rail_level find v(vdda) at=rail_good
meas tran released when v(rst_req)=rail_mid fall=1 from=rail_good
let ready_delay = (released - rail_good) * 1e9
meas tran bias_fail when v(xready.currentbad)=rail_mid rise=1 from=released
meas tran bias_level find v(vdda) at=bias_fail
meas tran hold_on when v(xoutbuf.hold)=half_core rise=1 from=released
meas tran hold_level find v(vdda) at=hold_on
echo "model: run rail_level $&rail_level"
echo "model: run ready_delay $&ready_delay"
echo "model: run bias_level $&bias_level"
echo "model: run hold_level $&hold_level"
.endc
