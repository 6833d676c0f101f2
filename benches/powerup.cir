* DIBOR power-up hold and release
.include macro.inc
.include drivers.inc
.include code.inc
vtmsel tmsel 0 dc 0

* always-on rail ramp and core LDO
* The LDO follows a 5 us filtered copy of the always-on rail up to its target, then holds it.
vsa vdda_s 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vsc target 0 dc {vcore}
rrc vdda_s vdda_rc 5k
crc vdda_rc 0 1n
bldo vddc_s 0 v = min(v(vdda_rc), v(target))
vtramp tramp_value 0 dc {tramp}
bratio ratio 0 v = v(rst_n) / max(v(vddc), 0.1)

.control
set num_threads=1
save v(rst_n) v(vddc) v(vdda) v(vdda_s) v(ratio) v(half)

* ramp, then 60 us more
* The step cap is a four-thousandth of the ramp and at least 100 ns. The tap selector's logic
* resolves near 0.72 V of vdda at slow_cold, -40 C, and on the 1 ms ramp a cap of 500 ns or
* more steps into that switching and stops with "timestep too small".
let ramp = @vtramp[dc]
let stop = ramp + 60u
let cap = ramp / 4000
if cap < 100n
  let cap = 100n
end
set stop = "$&stop"
set cap = "$&cap"
tran 1n $stop 0 $cap uic

* release times
meas tran t_vddc when v(vddc)=0.4 rise=1
meas tran t_vdda when v(vdda_s)=2.9999 rise=1
meas tran t_first when v(ratio)=0.5 rise=1 from=$&t_vddc
meas tran t_release when v(ratio)=0.5 rise=last
meas tran release_vdda_v find v(vdda) at=t_first
let t_end = t_release - 20n
meas tran held_ratio max v(ratio) from=t_vddc to=t_end

let valid_us = (t_release - t_vdda) * 1e6
let first_release_us = t_first * 1e6
echo "first_release_us = $&first_release_us"
echo "valid_us = $&valid_us"

* waveform for the datasheet, the whole run
set wr_singlescale
set wr_vecnames
wrdata powerup_wave.txt v(vdda) v(vddc) v(rst_n)
.endc
