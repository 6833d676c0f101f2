fuse read path: codes, current, timing, clear at a dip, select
.include ../cells/lshift.sp
.include ../cells/fuse.sp

* One read path with its ten fuses, pad capacitance and next-stage loads
* A fuse is an rppd at the intact (500 ohm) or blown (5 kohm) limit, chosen by the code bit.
.subckt die supply vss vddc fuse_en tm_h code4 code3 code2 code1 code0 code_aon4 code_aon3 code_aon2 code_aon1
+ code_aon0 start sel4 sel3 sel2 sel1 sel0 sel_aon4 sel_aon3 sel_aon2 sel_aon1 sel_aon0 reading core=0 aon=0
.param intact = 0.70u
.param blown = 9.46u
.param c0 = {core - 2*floor(core/2)}
.param c1 = {floor(core/2) - 2*floor(core/4)}
.param c2 = {floor(core/4) - 2*floor(core/8)}
.param c3 = {floor(core/8) - 2*floor(core/16)}
.param c4 = {floor(core/16) - 2*floor(core/32)}
.param a0 = {aon - 2*floor(aon/2)}
.param a1 = {floor(aon/2) - 2*floor(aon/4)}
.param a2 = {floor(aon/4) - 2*floor(aon/8)}
.param a3 = {floor(aon/8) - 2*floor(aon/16)}
.param a4 = {floor(aon/16) - 2*floor(aon/32)}

* supply current of this block alone
vi supply vdda 0

xf4 f4 vss vss rppd w=0.5u l={intact + (blown - intact)*c4}
xf3 f3 vss vss rppd w=0.5u l={intact + (blown - intact)*c3}
xf2 f2 vss vss rppd w=0.5u l={intact + (blown - intact)*c2}
xf1 f1 vss vss rppd w=0.5u l={intact + (blown - intact)*c1}
xf0 f0 vss vss rppd w=0.5u l={intact + (blown - intact)*c0}
xg4 g4 vss vss rppd w=0.5u l={intact + (blown - intact)*a4}
xg3 g3 vss vss rppd w=0.5u l={intact + (blown - intact)*a3}
xg2 g2 vss vss rppd w=0.5u l={intact + (blown - intact)*a2}
xg1 g1 vss vss rppd w=0.5u l={intact + (blown - intact)*a1}
xg0 g0 vss vss rppd w=0.5u l={intact + (blown - intact)*a0}

* pad and board, about 1 pF a pin
xpf4 f4 vss cparasitic c=1p
xpf3 f3 vss cparasitic c=1p
xpf2 f2 vss cparasitic c=1p
xpf1 f1 vss cparasitic c=1p
xpf0 f0 vss cparasitic c=1p
xpg4 g4 vss cparasitic c=1p
xpg3 g3 vss cparasitic c=1p
xpg2 g2 vss cparasitic c=1p
xpg1 g1 vss cparasitic c=1p
xpg0 g0 vss cparasitic c=1p

xread vdda vss vddc f4 f3 f2 f1 f0 g4 g3 g2 g1 g0 fuse_en tm_h code4 code3 code2 code1 code0
+ code_aon4 code_aon3 code_aon2 code_aon1 code_aon0 start sel4 sel3 sel2 sel1 sel0
+ sel_aon4 sel_aon3 sel_aon2 sel_aon1 sel_aon0 reading fuse

* tap selector gates and wire
xl4 sel4 vss cparasitic c=30f
xl3 sel3 vss cparasitic c=30f
xl2 sel2 vss cparasitic c=30f
xl1 sel1 vss cparasitic c=30f
xl0 sel0 vss cparasitic c=30f
xm4 sel_aon4 vss cparasitic c=30f
xm3 sel_aon3 vss cparasitic c=30f
xm2 sel_aon2 vss cparasitic c=30f
xm1 sel_aon1 vss cparasitic c=30f
xm0 sel_aon0 vss cparasitic c=30f

* ready's NAND input and wire
xlr reading vss cparasitic c=30f
.ends die

* always-on rail: 1 us ramp, then at 4.5 us a 2 us dip to 0 V with 100 ns edges; core rail held at 1.2 V
vsupply source 0 pwl(0 0 1u {vdd} 4.5u {vdd} 4.6u 0 6.6u 0 6.7u {vdd})
rsupply source supply 1
vddc vddc 0 pwl(0 0 0.2u 0 1.2u {vcore})

* logic levels, 0 or 1
* start stands for ready's bias-good and rail-good output. It falls 50 ns into the dip and rises
* 0.3 us after the rail returns.
vstart startlevel 0 pwl(0 0 1.4u 0 1.41u 1 4.55u 1 4.56u 0 7u 0 7.01u 1)
ven enlevel 0 pwl(0 1 3.6u 1 3.61u 0 3.9u 0 3.91u 1)
vtm tmlevel 0 pwl(0 0 3.9u 0 3.91u 1 4.2u 1 4.21u 0)

* pin codes from the trim shifters: core 5, always-on 26
vpin pinlevel 0 1

* drivers through their output resistance, each at its own rail
bstart startdrive 0 v=v(supply)*v(startlevel)
rstart startdrive start 2k
ben endrive 0 v=v(vddc)*v(enlevel)
ren endrive fuse_en 2k
btm tmdrive 0 v=v(supply)*v(tmlevel)
rtm tmdrive tm_h 2k
bhigh highdrive 0 v=v(supply)*v(pinlevel)
rc4 0 code4 2k
rc3 0 code3 2k
rc2 highdrive code2 2k
rc1 0 code1 2k
rc0 highdrive code0 2k
ra4 highdrive code_aon4 2k
ra3 highdrive code_aon3 2k
ra2 0 code_aon2 2k
ra1 highdrive code_aon1 2k
ra0 0 code_aon0 2k

* one die a run: the core code comes from the run, the always-on code is its complement
.param aon = {31 - core}
vcorecode corecode 0 {core}
vaoncode aoncode 0 {aon}
xdie supply 0 vddc fuse_en tm_h code4 code3 code2 code1 code0 code_aon4 code_aon3 code_aon2 code_aon1 code_aon0
+ start s4 s3 s2 s1 s0 a4 a3 a2 a1 a0 reading die core={core} aon={aon}

.control
set num_threads=1
save v(corecode) v(aoncode) v(supply) v(start) v(reading) i(v.xdie.vi) v(xdie.xread.sense) s4 s3 s2 s1 s0 a4 a3 a2 a1 a0
tran 2n 9.2u

meas tran rail find v(supply) at=1.3u
let half = rail/2
meas tran fusecore find v(corecode) at=1u
meas tran fuseaon find v(aoncode) at=1u
echo "fuse: die with core code $&fusecore and always-on code $&fuseaon"

* expected selection at each check: 0 cleared, 1 fuses, 2 pins
* before the read, after it, fuse_en low, test mode, after it, cleared by the dip, after the re-read
compose tcheck values 1.35u 3.55u 3.85u 4.15u 4.45u 6.95u 9.15u
compose kind values 0 1 2 2 1 0 1
let pincore = 5
let pinaon = 26

echo "fuse: checking the selected codes"
let code_errors = 0
let clear_errors = 0
let select_errors = 0
let j = 0
while j < 7
  let t = tcheck[j]
  let core = 0
  let aon = 0
  let weight = 1
  let bit = 0
  while bit < 5
    set bn = "$&bit"
    let sc = v(s{$bn})
    let sa = v(a{$bn})
    meas tran vc find sc at=$&t
    meas tran va find sa at=$&t
    let core = core + weight*(vc gt half)
    let aon = aon + weight*(va gt half)
    let weight = weight*2
    let bit = bit + 1
  end
  let wantcore = 31
  let wantaon = 31
  if kind[j] eq 1
    let wantcore = fusecore
    let wantaon = fuseaon
  end
  if kind[j] eq 2
    let wantcore = pincore
    let wantaon = pinaon
  end
  let wrong = (core ne wantcore) + (aon ne wantaon)
  if kind[j] eq 0
    let clear_errors = clear_errors + wrong
  end
  if kind[j] eq 1
    let code_errors = code_errors + wrong
  end
  if kind[j] eq 2
    let select_errors = select_errors + wrong
  end
  echo "at $&t s: core $&core, want $&wantcore; always-on $&aon, want $&wantaon"
  let j = j + 1
end

echo "fuse: timing and current of both reads"
let supplycurrent = i(v.xdie.vi)
compose tfrom values 1u 6.8u
compose tto values 3.55u 9.2u
let read_us = 0
let current_us = 0
let mean_ua = 0
let hold_ns = 1e6
let gap_errors = 0
let read_ua = 0
let peak_ua = 0
let r = 0
while r < 2
  let t1 = tfrom[r]
  let t2 = tto[r]
  meas tran tstart when v(start)=$&half rise=1 from=$&t1 to=$&t2
  meas tran ton when v(xdie.xread.sense)=$&half rise=1 from=$&t1 to=$&t2
  meas tran toff when v(xdie.xread.sense)=$&half fall=1 from=$&t1 to=$&t2
  meas tran tend when v(reading)=$&half fall=1 from=$&t1 to=$&t2
  meas tran lowest min v(reading) from=$&t1 to=$&toff
  meas tran peak max supplycurrent from=$&tstart to=$&tend
  let gap_errors = gap_errors + (lowest lt half)
  let read_us = max(read_us, (tend - tstart)*1e6)
  let current_us = max(current_us, (toff - ton)*1e6)
  let hold_ns = min(hold_ns, (tend - toff)*1e9)
  let peak_ua = max(peak_ua, peak*1e6)
  meas tran mean avg supplycurrent from=$&ton to=$&toff
  let mean_ua = max(mean_ua, mean*1e6)

  * highest mean over 50 ns windows while the branches are on
  let w1 = ton
  while w1 < toff - 50n
    let w2 = w1 + 50n
    meas tran window avg supplycurrent from=$&w1 to=$&w2
    let read_ua = max(read_ua, window*1e6)
    let w1 = w2
  end
  echo "read $&r: start $&tstart s, branches on $&ton to $&toff s, reading ends $&tend s"
  let r = r + 1
end

* supply current once the read is over
meas tran idle avg supplycurrent from=4.3u to=4.45u
let idle_na = idle*1e9

echo "code_errors = $&code_errors"
echo "clear_errors = $&clear_errors"
echo "select_errors = $&select_errors"
echo "gap_errors = $&gap_errors"
echo "read_us = $&read_us"
echo "current_us = $&current_us"
echo "hold_ns = $&hold_ns"
echo "read_current_ua = $&mean_ua"
echo "window_current_ua = $&read_ua"
echo "peak_current_ua = $&peak_ua"
echo "idle_current_na = $&idle_na"
.endc
.end
