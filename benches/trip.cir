* DIBOR trip points, trim range and hysteresis
.include macro.inc
.include drivers.inc

* rails
* After power-up in normal mode the core rail passes, in windows around each expected trip, the
* trimmed code's falling and rising trips at 5 mV/us, and the falling trips of codes 16, 0 and 31
* at 20 mV/us. Each code is set while reset is asserted or the rail is well above its trip.
vsa vdda_s 0 dc {vdd} pwl(0 0 5u {vdd})
vsc vddc_s 0 dc {vcore} pwl(0 0 5u 1.13 45u 1.13 65u 1.03 93u 1.17 97.5u 1.26 98.5u 1.26
+ 114.5u 0.94 115.5u 0.94 121.5u 1.06 133.5u 0.82 134.5u 0.82 166u 1.45 183.5u 1.10)
vtmsel tmsel 0 dc 0

* trimmed code, then codes 16, 0 and 31, with 100 ns edges
vbit4 bit4 0 dc 0 pwl(0 {floor(trimcode/16) - 2*floor(trimcode/32)} 98u {floor(trimcode/16) - 2*floor(trimcode/32)}
+ 98.1u 1 115u 1 115.1u 0 134u 0 134.1u 1)
vbit3 bit3 0 dc 0 pwl(0 {floor(trimcode/8) - 2*floor(trimcode/16)} 98u {floor(trimcode/8) - 2*floor(trimcode/16)}
+ 98.1u 0 134u 0 134.1u 1)
vbit2 bit2 0 dc 0 pwl(0 {floor(trimcode/4) - 2*floor(trimcode/8)} 98u {floor(trimcode/4) - 2*floor(trimcode/8)}
+ 98.1u 0 134u 0 134.1u 1)
vbit1 bit1 0 dc 0 pwl(0 {floor(trimcode/2) - 2*floor(trimcode/4)} 98u {floor(trimcode/2) - 2*floor(trimcode/4)}
+ 98.1u 0 134u 0 134.1u 1)
vbit0 bit0 0 dc 0 pwl(0 {trimcode - 2*floor(trimcode/2)} 98u {trimcode - 2*floor(trimcode/2)}
+ 98.1u 0 134u 0 134.1u 1)
vcodetrim codetrim 0 dc {trimcode}

.control
set num_threads=1
save v(rst_n) v(half) v(vddc)
* The step is capped at 250 ns. With 500 ns a step could land inside the output stage's edge,
* where Newton's iteration failed outright (at -40 C, as reset released).
tran 5n 183.5u 0 250n uic

* reset released before the first window
meas tran settled_ratio find v(rst_n) at=44.9u
meas tran settled_rail find v(vddc) at=44.9u
let released_ratio = settled_ratio / settled_rail
echo "released_ratio = $&released_ratio"
if released_ratio < 0.7
  echo "trip: reset is not released before the first window"
  quit 1
end

* trimmed code, normal mode
* Each trip is the rail level where rst_n crosses half of it inside the window; a trip outside
* its window fails its measure, and the runner then fails the run.
meas tran t_falling when v(rst_n)=v(half) fall=1 from=45u to=65u
meas tran falling_v find v(vddc) at=t_falling
meas tran t_rising when v(rst_n)=v(half) rise=1 from=65u to=93u
meas tran rising_v find v(vddc) at=t_rising

* codes 16, 0 and 31
meas tran t_mid when v(rst_n)=v(half) fall=1 from=98.5u to=114.5u
meas tran falling_mid_v find v(vddc) at=t_mid
meas tran t_low when v(rst_n)=v(half) fall=1 from=121.5u to=133.5u
meas tran falling_low_v find v(vddc) at=t_low
meas tran t_high when v(rst_n)=v(half) fall=1 from=166u to=183.5u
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
