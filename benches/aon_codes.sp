aon_codes: falling trips of codes 0, 16 and 31 of the always-on monitor
.include aon.inc

.control
set num_threads=1
option noinit
save vdda vref low_aon halfa

* keep results in the const plot
let trip0 = 0
let trip16 = 0
let trip31 = 0
let ratio = 1
let top = 0
let bottom = 0

* scale the windows by vref
* Tap ratios are exact to a few millivolts, so each trip lies near its design value times
* vref / 0.76, and 120 mV windows about that hold the comparator's offset as well.
op
let ratio = v(vref) / 0.76
if ratio < 0.6
  echo "aon_codes: vref is below 0.46 V at the operating point, so the reference did not start"
  quit 1
end

* code 0, test mode, 20 mV/us
let top = 2.4 * ratio + 0.06
let bottom = 2.4 * ratio - 0.06
alter @vbit4[pwl] = [ 0 0 1u 0 ]
alter @vbit3[pwl] = [ 0 0 1u 0 ]
alter @vbit2[pwl] = [ 0 0 1u 0 ]
alter @vbit1[pwl] = [ 0 0 1u 0 ]
alter @vbit0[pwl] = [ 0 0 1u 0 ]
alter @vsa[pwl] = [ 0 $&top 1u $&top 7u $&bottom ]
tran 50n 7u 0 300n
meas tran t_code0 when low_aon=halfa rise=1 from=1u to=7u
meas tran falling_code0_v find vdda at=t_code0
let trip0 = falling_code0_v
echo "falling_code0_v = $&trip0"

* code 16
let top = 2.8 * ratio + 0.06
let bottom = 2.8 * ratio - 0.06
alter @vbit4[pwl] = [ 0 1 1u 1 ]
alter @vbit3[pwl] = [ 0 0 1u 0 ]
alter @vbit2[pwl] = [ 0 0 1u 0 ]
alter @vbit1[pwl] = [ 0 0 1u 0 ]
alter @vbit0[pwl] = [ 0 0 1u 0 ]
alter @vsa[pwl] = [ 0 $&top 1u $&top 7u $&bottom ]
tran 50n 7u 0 300n
meas tran t_code16 when low_aon=halfa rise=1 from=1u to=7u
meas tran falling_code16_v find vdda at=t_code16
let trip16 = falling_code16_v
echo "falling_code16_v = $&trip16"

* code 31
let top = 3.175 * ratio + 0.06
let bottom = 3.175 * ratio - 0.06
alter @vbit4[pwl] = [ 0 1 1u 1 ]
alter @vbit3[pwl] = [ 0 1 1u 1 ]
alter @vbit2[pwl] = [ 0 1 1u 1 ]
alter @vbit1[pwl] = [ 0 1 1u 1 ]
alter @vbit0[pwl] = [ 0 1 1u 1 ]
alter @vsa[pwl] = [ 0 $&top 1u $&top 7u $&bottom ]
tran 50n 7u 0 300n
meas tran t_code31 when low_aon=halfa rise=1 from=1u to=7u
meas tran falling_code31_v find vdda at=t_code31
let trip31 = falling_code31_v
echo "falling_code31_v = $&trip31"

* range about 2.80 V and the mid code's error
let range_low_mv = (2.8 - trip0) * 1000
let range_high_mv = (trip31 - 2.8) * 1000
let untrimmed_error_mv = (trip16 - 2.8) * 1000
let step_mv = (trip31 - trip0) * 1000 / 31
echo "range_low_mv = $&range_low_mv"
echo "range_high_mv = $&range_high_mv"
echo "untrimmed_error_mv = $&untrimmed_error_mv"
echo "step_mv = $&step_mv"
.endc
.end
