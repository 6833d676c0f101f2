DIBOR power-down hold
.include macro.inc
.include drivers.inc

* mid code, normal mode
.param trimcode=16
.include code.inc
vtmsel tmsel 0 dc 0

* events, set by the run
* 1: 10 us fall to 0 V, 2: 1 ms fall to 0 V, 3: 2 us dip to 0 V with 10 us edges, 4: the same dip
* with 1 us edges, 5: 1 ms fall from 3.6 to 2.4 V, 6: 3.6 to 3.0 V step in 100 ns held 2 us.
* Rows judge events 1 to 3. Events 4 to 6 are run by hand for the design record.
.param tstart=5u
.param shape={floor(event + 0.5)}
.param vhigh={max(vdd, 3.6 * (shape > 4))}
.param vlow={shape == 5 ? 2.4 : shape == 6 ? 3.0 : 0}
.param tfall={shape == 2 ? 1m : shape == 5 ? 1m : shape == 4 ? 1u : shape == 6 ? 100n : 10u}
.param tlow={shape == 3 ? 2u : shape == 4 ? 2u : shape == 6 ? 2u : 1}
.param tstop={shape == 3 ? tstart + 70u : shape == 4 ? tstart + 70u : shape == 6 ? tstart + 30u : tstart + tfall + 20u}

* always-on rail settled at the operating point, then the event
* Power-up is judged by its own benches, so the run starts with the reference settled.
vsa vdda_s 0 dc {vhigh} pwl(0 {vhigh} {tstart} {vhigh} {tstart + tfall} {vlow}
+ {tstart + tfall + tlow} {vlow} {tstart + 2*tfall + tlow} {vhigh})
vstart start_value 0 dc {tstart}
vstop stop_value 0 dc {tstop}
vevent event_value 0 dc {shape}

* core LDO, the power-up bench's model
* It follows a 5 us filtered copy of the always-on rail up to its target, so the core rail stays at
* 1.2 V until the filtered rail falls below that, and sags to about 0.8 V in the dip at typical.
vsc target 0 dc {vcore}
rrc vdda_s vdda_rc 5k
crc vdda_rc 0 1n
bldo vddc_s 0 v = min(v(vdda_rc), v(target))
bratio ratio 0 v = v(rst_n) / max(v(vddc), 0.1)

.control
set num_threads=1
save v(rst_n) v(vddc) v(vdda) v(ratio) v(xdut.vref)

* the event from the operating point
let start = @vstart[dc]
let stop = @vstop[dc]
let shape = @vevent[dc]
set stop = "$&stop"

* compare the event number with margins because it arrives as 3 + 4e-16
* The 1 ms falls cap the step at 100 ns. At 200 ns the fast_hot run at -40 C stopped with
* "timestep too small" as the rail detector tripped.
if abs(shape - 2) < 0.5 or abs(shape - 5) < 0.5
  tran 1n $stop 0 100n
else
  tran 1n $stop 0 50n
end

* reset released through the step
if abs(shape - 6) < 0.5
  meas tran released_min min v(ratio) from=$&start to=$&stop
  meas tran vref_before find v(xdut.vref) at=$&start
  meas tran vref_low min v(xdut.vref) from=$&start to=$&stop
  meas tran vref_high max v(xdut.vref) from=$&start to=$&stop
  let vref_move_mv = max(vref_before - vref_low, vref_high - vref_before) * 1000
  echo "released_min = $&released_min"
  echo "vref_move_mv = $&vref_move_mv"
else

* reset level while the core rail is up and the always-on rail is low
let window = (time gt start) * (v(vddc) gt 0.4) * (v(vdda) lt 2.5)
meas tran window_s integ window
if window_s < 100n
  echo "powerdown: judged window only $&window_s s long"
  meas tran missing find v(nowhere) at=0
end
let held = v(ratio) * window
meas tran held_ratio max held
let late = (v(ratio) gt 0.3) * window
meas tran late_s integ late
let late_us = late_s * 1e6
echo "late_us = $&late_us"
meas tran t_assert when v(ratio)=0.3 fall=1 td=$&start
meas tran vdda_assert find v(vdda) at=t_assert
echo "powerdown: reset asserted at vdda $&vdda_assert V"

* vref at the first release after the dip, referred to the core rail
if abs(shape - 3) < 0.5 or abs(shape - 4) < 0.5
  meas tran t_release when v(ratio)=0.5 rise=1 td=$&start
  meas tran vref_release find v(xdut.vref) at=t_release
  let vref_final = v(xdut.vref)[length(time) - 1]
  let vref_error_mv = abs(vref_release - vref_final) * 1.08 / vref_final * 1000
  let release_us = (t_release - start) * 1e6
  echo "release_us = $&release_us"
  echo "vref_final_v = $&vref_final"
  echo "vref_error_mv = $&vref_error_mv"
end
echo "held_ratio = $&held_ratio"
end
.endc
.end
