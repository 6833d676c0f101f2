* DIBOR whole-circuit sequence
.include macro.inc
.include drivers.inc
.include code.inc
vtmsel tmsel 0 dc 0

* always-on rail with plateaus at 1.5 V and 2.0 V
vsa vdda_s 0 dc {vdd} pwl(0 0 4.5u 1.5 30u 1.5 31.5u 2.0 55u 2.0 60u {vdd})

* core LDO with its events
* The LDO follows a 5 us filtered copy of the always-on rail up to its target, then holds it. The target
* steps to 1.00 V, droops to 0.6 V for 150 ns, then collapses to 0 V and returns in 20 us.
vsc target 0 dc {vcore} pwl(0 {vcore} 100u {vcore} 100.01u 1.0 105u 1.0 105.1u {vcore}
+ 120u {vcore} 120.01u 0.6 120.16u 0.6 120.17u {vcore} 140u {vcore} 141u 0 150u 0 170u {vcore})
rrc vdda_s vdda_rc 5k
crc vdda_rc 0 1n
bldo vddc_s 0 v = min(v(vdda_rc), v(target))
bratio ratio 0 v = v(rst_n) / max(v(vddc), 0.1)

.control
set num_threads=1
save v(rst_n) v(vddc) v(vdda) v(ratio)

* whole sequence from all nodes at 0 V
* The step is capped at 250 ns. With 500 ns a step could land inside the output stage's edge,
* where Newton's iteration failed outright (at -40 C, as reset released).
tran 1n 195u 0 250n uic

* check points: reset held, then released
* Held reads rst_n below 0.3 of the core rail, released above 0.7 of it.
let errors = 0
foreach at 29u 54u 100.1u 104u 120.1u 160u 165u 167.5u
  meas tran ratio_at find v(ratio) at=$at
  if ratio_at < 0.3
    echo "timeline: $at held, ok"
  else
    echo "timeline: $at should be held, ratio $&ratio_at"
    let errors = errors + 1
  end
end
foreach at 90u 115u 135u 190u
  meas tran ratio_at find v(ratio) at=$at
  if ratio_at > 0.7
    echo "timeline: $at released, ok"
  else
    echo "timeline: $at should be released, ratio $&ratio_at"
    let errors = errors + 1
  end
end

* first release only once the always-on rail is near its range
meas tran t_vddc when v(vddc)=0.4 rise=1
meas tran t_first when v(ratio)=0.5 rise=1 from=$&t_vddc
meas tran first_vdda find v(vdda) at=t_first
if first_vdda < 2.5
  echo "timeline: first release at vdda $&first_vdda V, below 2.5 V"
  let errors = errors + 1
end

echo "errors = $&errors"
.endc
