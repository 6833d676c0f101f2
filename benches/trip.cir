* DIBOR trip points, trim range and hysteresis
.include macro.inc
.include drivers.inc

* rail ramps
* After power-up the core rail ramps from 1.40 V to 0.80 V at 20 mV/us once for each of codes 0, 16, 31
* and the trimmed code, in test mode. Then, in normal mode with the trimmed code, it ramps from 1.25 V to
* 0.95 V and back at the same rate for the hysteresis.
vsa vdda_s 0 dc 0 pwl(0 0 10u {vdd})
vsc vddc_s 0 dc 0 pwl(0 0 10u 1.40 52u 1.40 82u 0.80 83u 1.40 86u 1.40 116u 0.80 117u 1.40 120u 1.40 150u 0.80 151u 1.40 154u 1.40 184u 0.80 185u 1.40 187u 1.25 188u 1.25 203u 0.95 218u 1.25)
* codes 0, 16, 31 and the trimmed code, one per ramp, with 100 ns edges while the rail is high
vbit4 bit4 0 dc 0 pwl(0 0 84u 0 84.1u 1 118u 1 118.1u 1 152u 1 152.1u {floor(trimcode/16) - 2*floor(trimcode/32)})
vbit3 bit3 0 dc 0 pwl(0 0 84u 0 84.1u 0 118u 0 118.1u 1 152u 1 152.1u {floor(trimcode/8) - 2*floor(trimcode/16)})
vbit2 bit2 0 dc 0 pwl(0 0 84u 0 84.1u 0 118u 0 118.1u 1 152u 1 152.1u {floor(trimcode/4) - 2*floor(trimcode/8)})
vbit1 bit1 0 dc 0 pwl(0 0 84u 0 84.1u 0 118u 0 118.1u 1 152u 1 152.1u {floor(trimcode/2) - 2*floor(trimcode/4)})
vbit0 bit0 0 dc 0 pwl(0 0 84u 0 84.1u 0 118u 0 118.1u 1 152u 1 152.1u {floor(trimcode/1) - 2*floor(trimcode/2)})
vcodetrim codetrim 0 dc {trimcode}
vtmsel tmsel 0 dc 0 pwl(0 1 186u 1 186.1u 0)

.control
set num_threads=1
save v(rst_n) v(half) v(vddc)
tran 2n 218u 0 200n uic

* falling trips, one per ramp
foreach slot 0 1 2 3
  let t_start = 51u + $slot * 34u
  let t_stop = 82u + $slot * 34u
  meas tran t_trip when v(rst_n)=v(half) fall=1 from=$&t_start to=$&t_stop
  meas tran trip_v find v(vddc) at=t_trip
  set trip_$slot = "$&trip_v"
end

* hysteresis in normal mode
meas tran t_falling when v(rst_n)=v(half) fall=1 from=187u to=203u
meas tran t_rising when v(rst_n)=v(half) rise=1 from=203u to=218u
meas tran falling_normal_v find v(vddc) at=t_falling
meas tran rising_v find v(vddc) at=t_rising

* figures against the 1.08 V target
let trim_code = @vcodetrim[dc]
let falling_v = $trip_3
let hysteresis_mv = (rising_v - falling_normal_v) * 1000
let untrimmed_error_mv = ($trip_1 - 1.08) * 1000
let range_low_mv = (1.08 - $trip_0) * 1000
let range_high_mv = ($trip_2 - 1.08) * 1000
let range_margin_mv = range_low_mv
if range_high_mv < range_low_mv
  let range_margin_mv = range_high_mv
end
echo "trim_code = $&trim_code"
echo "falling_v = $&falling_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "untrimmed_error_mv = $&untrimmed_error_mv"
echo "range_low_mv = $&range_low_mv"
echo "range_high_mv = $&range_high_mv"
echo "range_margin_mv = $&range_margin_mv"
.endc
