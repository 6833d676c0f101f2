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

* comparator, request and output delays
save v(low) v(rst_req) v(rst_n) v(vdda) v(vddc) v(xready.railgood) v(xready.currentbad) v(xoutbuf.hold)
tran 1n 2u 0 100n
let half_rail = v(vdda)[0] / 2
let half_core = v(vddc)[0] / 2
meas tran low_up when v(low)=half_rail rise=1 from=0.3u to=0.8u
meas tran request_up when v(rst_req)=half_rail rise=1 from=0.3u to=0.8u
meas tran output_down when v(rst_n)=half_core fall=1 from=0.3u to=0.8u
meas tran low_down when v(low)=half_rail fall=1 from=1.3u to=1.8u
meas tran request_down when v(rst_req)=half_rail fall=1 from=1.3u to=1.8u
meas tran output_up when v(rst_n)=half_core rise=1 from=1.3u to=1.8u
let comp_fall_delay = (low_up - 0.301u) * 1e9
let request_assert_delay = (request_up - low_up) * 1e9
let out_assert_delay = (output_down - request_up) * 1e9
let comp_rise_delay = (low_down - 1.301u) * 1e9
let request_release_delay = (request_down - low_down) * 1e9
let out_release_delay = (output_up - request_down) * 1e9
echo "model: run comp_fall_delay $&comp_fall_delay"
echo "model: run comp_rise_delay $&comp_rise_delay"
echo "model: run request_assert_delay $&request_assert_delay"
echo "model: run request_release_delay $&request_release_delay"
echo "model: run out_assert_delay $&out_assert_delay"
echo "model: run out_release_delay $&out_release_delay"

* ready levels on a DC sweep of the always-on rail down to 0.3 V
let top = v(vdda)[0]
dc vsa $&top 0.3 -5m
let rail_mid = v(vdda) / 2
let core_mid = v(vddc) / 2
meas dc rail_level when v(xready.railgood)=rail_mid fall=1
meas dc bias_level when v(xready.currentbad)=rail_mid rise=1
meas dc hold_level when v(xoutbuf.hold)=core_mid rise=1
echo "model: run rail_level $&rail_level"
echo "model: run bias_level $&bias_level"
echo "model: run hold_level $&hold_level"

* ready delay, the rail stepping from 2.3 V to 50 mV above the rail level as on a slow power-up
let finish_v = rail_level + 0.05
set finish_value = $&finish_v
alterparam start = 2.3
alterparam finish = $finish_value
reset
tran 10n 12u 0 500n
let rail_mid = v(vdda) / 2
meas tran rail_good when v(xready.railgood)=rail_mid rise=1 from=2u
meas tran released when v(rst_req)=rail_mid fall=1 from=rail_good
let ready_delay = (released - rail_good) * 1e9
echo "model: run ready_delay $&ready_delay"
.endc
