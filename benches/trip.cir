* DIBOR trip points, trim range and hysteresis
.include macro.inc
.include drivers.inc

* rails
* From the operating point in normal mode the core rail passes, in windows around each expected
* trip, the trimmed code's falling and rising trips at 5 mV/us, and the falling trips of codes 16,
* 0 and 31 at 20 mV/us. Each code is set while reset is asserted or the rail is well above its trip.
* Starting from the operating point leaves out the power-up, which the power-up and whole-circuit
* benches judge, and lets the reference start settled.
vsa vdda_s 0 dc {vdd}
vsc vddc_s 0 dc {vcore} pwl(0 1.13 5u 1.13 25u 1.03 53u 1.17 57.5u 1.26 58.5u 1.26
+ 74.5u 0.94 75.5u 0.94 81.5u 1.06 93.5u 0.82 94.5u 0.82 105u 1.45 122.5u 1.10)
vtmsel tmsel 0 dc 0

* trimmed code, then codes 16, 0 and 31, with 100 ns edges
vbit4 bit4 0 dc 0 pwl(0 {floor(trimcode/16) - 2*floor(trimcode/32)} 58u {floor(trimcode/16) - 2*floor(trimcode/32)}
+ 58.1u 1 75u 1 75.1u 0 94u 0 94.1u 1)
vbit3 bit3 0 dc 0 pwl(0 {floor(trimcode/8) - 2*floor(trimcode/16)} 58u {floor(trimcode/8) - 2*floor(trimcode/16)}
+ 58.1u 0 94u 0 94.1u 1)
vbit2 bit2 0 dc 0 pwl(0 {floor(trimcode/4) - 2*floor(trimcode/8)} 58u {floor(trimcode/4) - 2*floor(trimcode/8)}
+ 58.1u 0 94u 0 94.1u 1)
vbit1 bit1 0 dc 0 pwl(0 {floor(trimcode/2) - 2*floor(trimcode/4)} 58u {floor(trimcode/2) - 2*floor(trimcode/4)}
+ 58.1u 0 94u 0 94.1u 1)
vbit0 bit0 0 dc 0 pwl(0 {trimcode - 2*floor(trimcode/2)} 58u {trimcode - 2*floor(trimcode/2)}
+ 58.1u 0 94u 0 94.1u 1)
vcodetrim codetrim 0 dc {trimcode}

.control
set num_threads=1
save v(rst_n) v(half) v(vddc) v(xdut.vref)
* The step is capped at 250 ns. With 500 ns a step could land inside the output stage's edge,
* where Newton's iteration failed outright (at -40 C, as reset released).
tran 5n 122.5u 0 250n

* reference running and reset released before the first window
meas tran vref_start find v(xdut.vref) at=4.9u
if vref_start < 0.5
  echo "trip: vref is $&vref_start V, so the reference did not start at the operating point"
  quit 1
end
meas tran settled_ratio find v(rst_n) at=4.9u
meas tran settled_rail find v(vddc) at=4.9u
let released_ratio = settled_ratio / settled_rail
echo "released_ratio = $&released_ratio"
if released_ratio < 0.7
  echo "trip: reset is not released before the first window"
  quit 1
end

* trimmed code, normal mode
* Each trip is the rail level where rst_n crosses half of it inside the window; a trip outside
* its window fails its measure, and the runner then fails the run.
meas tran t_falling when v(rst_n)=v(half) fall=1 from=5u to=25u
meas tran falling_v find v(vddc) at=t_falling
meas tran t_rising when v(rst_n)=v(half) rise=1 from=25u to=53u
meas tran rising_v find v(vddc) at=t_rising

* codes 16, 0 and 31
meas tran t_mid when v(rst_n)=v(half) fall=1 from=58.5u to=74.5u
meas tran falling_mid_v find v(vddc) at=t_mid
meas tran t_low when v(rst_n)=v(half) fall=1 from=81.5u to=93.5u
meas tran falling_low_v find v(vddc) at=t_low
meas tran t_high when v(rst_n)=v(half) fall=1 from=105u to=122.5u
meas tran falling_high_v find v(vddc) at=t_high

* figures against the 1.08 V target
let trim_code = @vcodetrim[dc]
let hysteresis_mv = (rising_v - falling_v) * 1000
let untrimmed_error_mv = (falling_mid_v - 1.08) * 1000
let range_low_mv = (1.08 - falling_low_v) * 1000
let range_high_mv = (falling_high_v - 1.08) * 1000
let range_margin_mv = range_low_mv
if range_high_mv < range_low_mv
  let range_margin_mv = range_high_mv
end
echo "trim_code = $&trim_code"
echo "hysteresis_mv = $&hysteresis_mv"
echo "untrimmed_error_mv = $&untrimmed_error_mv"
echo "range_low_mv = $&range_low_mv"
echo "range_high_mv = $&range_high_mv"
echo "range_margin_mv = $&range_margin_mv"
.endc
