loops: loop gain of every loop in the reference core and amplifier
.include ../cells/vref.sp
.include ../cells/amp.sp
.include ../cells/iout.sp
.include ../cells/bias.sp
.include ../cells/comp.sp
.include ../cells/ready.sp

* Each loop is probed with Tian's method: a series voltage source from the driving side (a) to
* the loaded side (b) and a current source into b. Both are zero at DC, so every loop keeps its
* real loads and the probes that are not in use change nothing.

vdda vdda 0 {vdd}

* Reference, wired exactly as its cell, with a probe at each loop's port
xrail vdda 0 vloc vref_rail
xmirror vloc 0 pg n1a vref_mirror
vpmult n1b n1a dc 0 ac 0
ipmult 0 n1b dc 0 ac 0
xmult 0 pg n1b vcb vrefgate vref_multiplier
vpcore vrefgate vref dc 0 ac 0
ipcore 0 vrefgate dc 0 ac 0
xcasc vloc 0 pg vca vref_cascode
vpcasc vcb vca dc 0 ac 0
ipcasc 0 vcb dc 0 ac 0
xdiode vloc 0 pg a vref_diode
xfb vloc 0 pg a b e3a vref_follower
vpfb e3b e3a dc 0 ac 0
ipfb 0 e3b dc 0 ac 0
xsb 0 e3b b vref_shunt
xlevel vloc 0 pg b c vref_level
xfd vloc 0 pg c d e5a vref_follower
vpfd e5b e5a dc 0 ac 0
ipfd 0 e5b dc 0 ac 0
xsd 0 e5b d vref_shunt
xout vloc 0 pg d vref vref_output
xcv vref 0 cap_cmim w=37u l=37u
xcw vref 0 cparasitic c=25f
xsource vloc pg ibamp vref_source
xpulse vloc 0 pg vref_pulse
vphold holdsense vref dc 0 ac 0
iphold 0 holdsense dc 0 ac 0
xhold vloc 0 pg holdsense vref_hold

* Amplifier, probed between the divider and the inverting input
xcore vdda 0 vref fbgate vzt ibamp amp_core
xdiv vzt fb 0 amp_divider
vpamp fbgate fb dc 0 ac 0
ipamp 0 fbgate dc 0 ac 0

* Real loads: output transistor, bias mirrors, comparator and ready block
xiout vdda 0 vzt iref iout
xbias vdda 0 iref itail i2 iok bias
vtap tapsource 0 {vcore*0.7}
rtap tapsource tap 30k
xcomp vdda 0 tap vref itail i2 low comp
xready vdda 0 iok low vref rst_req ready

.nodeset v(vloc)={vdd-0.35} v(pg)={vdd-1.05} v(n1a)=0.5 v(vref)=0.76 v(a)=0.53 v(b)=0.07 v(c)=0.63 v(d)=0.14
.nodeset v(e3a)=0.57 v(e5a)=0.61 v(vca)=1.11 v(xpulse.s)={vdd-0.35} v(xpulse.t)=0 v(xhold.u)=0.01
.nodeset v(vzt)=1.1 v(fb)=0.76 v(xcore.tail)=1.9 v(xcore.x)=0.6 v(xcore.y)=0.6

.control
set num_threads=1
op
set pm_least = 1000
set crossings = 0

set loops = ( amp core casc mult fb fd hold )
set drivers = ( fb vref vca n1a e3a e5a vref )
set loads = ( fbgate vrefgate vcb n1b e3b e5b holdsense )
set k = 0
while $k < 7
  let next = $k + 1
  set k = "$&next"
  set loop = $loops[$k]
  set driver = $drivers[$k]
  set load = $loads[$k]
  * Inject a voltage at the port
  alter vp$loop acmag=1
  ac dec 20 10 100meg
  set voltage_plot = $curplot
  alter vp$loop acmag=0

  * Inject a current at the port
  alter ip$loop acmag=1
  ac dec 20 10 100meg
  alter ip$loop acmag=0

  * Combine the two runs into the return ratio
  * With a the driving side and b the loaded side, Tv = -v(a)/v(b), Ti = i(a)/i(b) and
  * T = (Tv.Ti - 1)/(Tv + Ti + 2).
  let tv = -{$voltage_plot}.v({$driver}) / {$voltage_plot}.v({$load})
  let current_a = i(vp$loop)
  let ti = current_a / (1 - current_a)
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(loop_gain)
  let phase_deg = 180 * cph(loop_gain) / pi
  * Start the phase within 90 deg of 0 or of -180 deg, then follow it continuously
  let phase_deg = phase_deg - 360 * floor((phase_deg[0] + 270) / 360)
  let dc_gain_db = gain_db[0]
  let dc_phase_deg = phase_deg[0]
  echo "loop $loop: dc gain $&dc_gain_db dB, dc phase $&dc_phase_deg deg"

  * Find the first fall through 0 dB
  let index = 0
  let found = 0
  if gain_db[0] > 0
    while index < length(gain_db) - 1
      if gain_db[index + 1] <= 0
        let found = 1
        break
      end
      let index = index + 1
    end
  end
  * Read a negative return ratio above 0 dB at DC against -180 deg as well
  * Opening a flipped follower leaves the core's positive-feedback loop above unity gain, so
  * the opened circuit has one unstable pole and the return ratio starts near -180 deg. Its
  * Nyquist curve encircles -1 once counterclockwise, the stable case for one such pole, exactly
  * when the phase followed from -180 deg reaches the crossing above -180 deg, so the margin
  * is read there as for any loop.
  if found > 0
    if dc_phase_deg < -90
      echo "loop $loop: opened loop carries the core's unstable pole"
    end
  end
  if found > 0
    let fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    let crossing_phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
    let margin = 180 + crossing_phase
    let unity = frequency[index]
    echo "{$loop}_pm_deg = $&margin"
    echo "{$loop}_unity_hz = $&unity"
    if margin < $pm_least
      set pm_least = "$&margin"
    end
    let count = $crossings + 1
    set crossings = "$&count"
  end
  * Fail a loop that rises through 0 dB from below, since no margin is read for it
  if gain_db[0] <= 0
    if vecmax(gain_db) > 0
      echo "{$loop}_pm_deg = -1"
      echo "loop $loop: gain rises above 0 dB away from DC"
      set pm_least = -1
      let count = $crossings + 1
      set crossings = "$&count"
    end
  end

  * Report a loop that never reaches 0 dB by its gain margin
  if vecmax(gain_db) <= 0
    let gain_margin = -vecmax(gain_db)
    echo "loop $loop: gain stays below 0 dB"
    echo "{$loop}_gain_margin_db = $&gain_margin"
  end
end

if $crossings > 0
  echo "pm_min_deg = $pm_least"
end
echo "loops_crossing = $crossings"
.endc
.end
