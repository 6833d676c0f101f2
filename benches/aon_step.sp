aon_step: always-on step response, decisions at 2.5 V and supply current
.include aon.inc

.control
set num_threads=1
option noinit
save vdda vref low_aon aon_ok halfa halfc xaon.vtap i(vmaona) i(vmaonc) i(vmtail)

* keep results in the const plot
let code = 16
let bit4 = 0
let bit3 = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0

* code from the design ratio
* The code is the highest whose design trip, scaled by vref / 0.76, lies at or below 2.8125 V.
* It stands in for the trim search, which aon_trip runs, and lies within one step of it.
alter @vsa[pwl] = [ 0 3.3 1u 3.3 ]
op
let ratio = v(vref) / 0.76
if ratio < 0.6
  echo "aon_step: vref is below 0.46 V at the operating point, so the reference did not start"
  quit 1
end
let code = floor(16 + (2.8125 / ratio - 2.8) / 0.025 + 1e-6)
if code > 31
  let code = 31
end
if code < 0
  let code = 0
end
echo "code = $&code"

* rail and code waveforms
* 3.3 V idle to 1 us, a 100 ns step to 2.7 V, a fall to 2.5 V by 3.5 us, then code 0 from 5 us
let bit4 = floor(code / 16)
let bit3 = floor(code / 8) - 2 * bit4
let bit2 = floor(code / 4) - 2 * floor(code / 8)
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit0 = code - 2 * floor(code / 2)
alter @vsa[pwl] = [ 0 3.3 1u 3.3 1.1u 2.7 3u 2.7 3.5u 2.5 ]
alter @vtmsel[pwl] = [ 0 0 1u 0 ]
alter @vbit4[pwl] = [ 0 $&bit4 5u $&bit4 5.1u 0 ]
alter @vbit3[pwl] = [ 0 $&bit3 5u $&bit3 5.1u 0 ]
alter @vbit2[pwl] = [ 0 $&bit2 5u $&bit2 5.1u 0 ]
alter @vbit1[pwl] = [ 0 $&bit1 5u $&bit1 5.1u 0 ]
alter @vbit0[pwl] = [ 0 $&bit0 5u $&bit0 5.1u 0 ]
tran 5n 6.5u 0 100n

* idle current of the monitor at 3.3 V
meas tran aon_idda avg i(vmaona) from=0.5u to=1u
meas tran aon_iddc avg i(vmaonc) from=0.5u to=1u
let aon_vdda_ua = aon_idda * 1e6
let aon_vddc_ua = aon_iddc * 1e6
let aon_total_ua = aon_vdda_ua + aon_vddc_ua
echo "aon_vdda_ua = $&aon_vdda_ua"
echo "aon_vddc_ua = $&aon_vddc_ua"
echo "aon_total_ua = $&aon_total_ua"

* response to the 3.3 to 2.7 V step
meas tran low_before find low_aon at=1u
if low_before > 0.7
  echo "aon_step: low_aon is asserted at 3.3 V before the step"
  quit 1
end
meas tran t_low when low_aon=halfa rise=1 from=1u to=3u
meas tran t_status when aon_ok=halfc fall=1 from=1u to=3u
let response_ns = (t_low - 1u) * 1e9
let status_ns = (t_status - 1u) * 1e9
echo "response_ns = $&response_ns"
echo "status_ns = $&status_ns"

* decisions at 2.5 V, trimmed code and code 0
* A decision is wrong where low_aon disagrees with the sign of vtap less vref by more than 2 mV.
meas tran vref_idle find vref at=1u
meas tran itail_idle find i(vmtail) at=1u
meas tran vref_low find vref at=4.9u
meas tran itail_low find i(vmtail) at=4.9u
meas tran tap_trim find xaon.vtap at=4.9u
meas tran low_trim find low_aon at=4.9u
meas tran tap_zero find xaon.vtap at=6.4u
meas tran vref_zero find vref at=6.4u
meas tran low_zero find low_aon at=6.4u
let errors_2v5 = 0
let margin_trim_mv = (vref_low - tap_trim) * 1000
let margin_zero_mv = (vref_zero - tap_zero) * 1000
if margin_trim_mv > 2
  if low_trim < 1.25
    let errors_2v5 = errors_2v5 + 1
  end
end
if margin_trim_mv < -2
  if low_trim > 1.25
    let errors_2v5 = errors_2v5 + 1
  end
end
if margin_zero_mv > 2
  if low_zero < 1.25
    let errors_2v5 = errors_2v5 + 1
  end
end
if margin_zero_mv < -2
  if low_zero > 1.25
    let errors_2v5 = errors_2v5 + 1
  end
end
let vref_2v5_mv = (vref_low - vref_idle) * 1000
let itail_2v5_pct = (itail_low / itail_idle - 1) * 100
echo "margin_trim_mv = $&margin_trim_mv"
echo "margin_zero_mv = $&margin_zero_mv"
echo "errors_2v5 = $&errors_2v5"
echo "vref_2v5_mv = $&vref_2v5_mv"
echo "itail_2v5_pct = $&itail_2v5_pct"
.endc
.end
