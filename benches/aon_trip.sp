aon_trip: trim, trimmed trips and hysteresis of the always-on monitor
.include aon.inc

.control
set num_threads=1
option noinit
save vdda vref low_aon halfa

* keep results in the const plot
let run_temp = $temp
let trim_code = 0
let weight = 16
let trial = 0
let last = 0
let vref_trial = 0
let low_trial = 0
let bit4 = 0
let bit3 = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0

* trim at 27 C with the rail forced to 2.8125 V, test mode
* Each trial is an operating point and keeps its bit while low_aon stays low, so the search
* keeps the highest code whose falling trip is at or below the forced level. Operating points
* are used because a transient that stops at each trial took twice as long.
option temp=27
alter @vsa[pwl] = [ 0 2.8125 1u 2.8125 ]
alter @vtmsel[pwl] = [ 0 1 1u 1 ]
while weight >= 1
  let trial = trim_code + weight
  let bit4 = floor(trial / 16)
  let bit3 = floor(trial / 8) - 2 * bit4
  let bit2 = floor(trial / 4) - 2 * floor(trial / 8)
  let bit1 = floor(trial / 2) - 2 * floor(trial / 4)
  let bit0 = trial - 2 * floor(trial / 2)
  alter @vbit4[pwl] = [ 0 $&bit4 1u $&bit4 ]
  alter @vbit3[pwl] = [ 0 $&bit3 1u $&bit3 ]
  alter @vbit2[pwl] = [ 0 $&bit2 1u $&bit2 ]
  alter @vbit1[pwl] = [ 0 $&bit1 1u $&bit1 ]
  alter @vbit0[pwl] = [ 0 $&bit0 1u $&bit0 ]
  op
  let vref_trial = v(vref)
  let low_trial = v(low_aon)
  if vref_trial < 0.5
    echo "aon_trip: vref is $&vref_trial V in trial $&trial, so the reference did not start"
    quit 1
  end
  if low_trial < 0.7
    let trim_code = trial
  end
  echo "aon_trip: trial $&trial gives low_aon $&low_trial V"
  let weight = floor(weight / 2)
end
echo "trim_code = $&trim_code"
rusage time
option temp=$&run_temp
echo "aon_trip: back at $&run_temp C"

* trimmed code, normal mode, at 10 mV/us
* Test mode is left at 0.5 us, with the rail above both trips, so that the hysteresis starts
* in the released state. The rail then falls to 2.74 V, jumps back to 2.80 V below the rising
* trip, and rises to 2.96 V.
let bit4 = floor(trim_code / 16)
let bit3 = floor(trim_code / 8) - 2 * bit4
let bit2 = floor(trim_code / 4) - 2 * floor(trim_code / 8)
let bit1 = floor(trim_code / 2) - 2 * floor(trim_code / 4)
let bit0 = trim_code - 2 * floor(trim_code / 2)
alter @vbit4[pwl] = [ 0 $&bit4 1u $&bit4 ]
alter @vbit3[pwl] = [ 0 $&bit3 1u $&bit3 ]
alter @vbit2[pwl] = [ 0 $&bit2 1u $&bit2 ]
alter @vbit1[pwl] = [ 0 $&bit1 1u $&bit1 ]
alter @vbit0[pwl] = [ 0 $&bit0 1u $&bit0 ]
alter @vsa[pwl] = [ 0 2.88 1u 2.88 15u 2.74 15.6u 2.80 31.6u 2.96 ]
alter @vtmsel[pwl] = [ 0 1 0.5u 1 0.51u 0 ]
tran 50n 31.6u 0 200n
meas tran vref_v find vref at=1u
meas tran low_start find low_aon at=1u
if low_start > 0.7
  echo "aon_trip: low_aon is asserted at 2.88 V before the window"
  quit 1
end
meas tran t_falling when low_aon=halfa rise=1 from=1u to=15u
meas tran falling_v find vdda at=t_falling
meas tran vref_falling find vref at=t_falling
meas tran t_rising when low_aon=halfa fall=1 from=15.6u to=31.6u
meas tran rising_v find vdda at=t_rising
meas tran vref_rising find vref at=t_rising
let hysteresis_mv = (rising_v - falling_v) * 1000
let trimmed_error_mv = (falling_v - 2.8) * 1000
let vref_falling_mv = (vref_falling - vref_v) * 1000
let vref_rising_mv = (vref_rising - vref_v) * 1000
echo "vref_v = $&vref_v"
echo "falling_v = $&falling_v"
echo "rising_v = $&rising_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "trimmed_error_mv = $&trimmed_error_mv"
echo "vref_falling_mv = $&vref_falling_mv"
echo "vref_rising_mv = $&vref_rising_mv"
rusage time
.endc
.end
