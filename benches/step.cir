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

* waveform for the datasheet, 54.7 to 55.2 us
* The slice goes into a plot of its own, because wrdata writes a vector against its plot's scale.
let start = floor(length(time) * (1 - mean(time ge 54.7u)) + 0.5)
let stop = start + floor(length(time) * mean(time ge 54.7u and time le 55.2u) + 0.5) - 1
let wave_time = time[start,stop]
let wave_vddc = v(vddc)[start,stop]
let wave_rst_n = v(rst_n)[start,stop]
set run_plot = $curplot
setplot new
let time = {$run_plot}.wave_time
let vddc = {$run_plot}.wave_vddc
let rst_n = {$run_plot}.wave_rst_n
setscale time
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt vddc rst_n
.endc
