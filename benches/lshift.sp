level shifters: code take at a low core rail and preset
.include ../cells/lshift.sp

* supplies
vdda vdda 0 {vdd}
vddc vddc 0 pwl(0 0 1u 0 2u 0.8 11u 0.8 12u 1.2 23u 1.2 24u 0 26u 0 36u 0.6)

* pin patterns, 0 or 1: codes 0, 21, 10, 31 at 0.8 V and again at 1.2 V, then 10 as a stale code
vc4 c4 0 pwl(0 0 5u 0 5.005u 1 7u 1 7.005u 0 9u 0 9.005u 1 13u 1 13.005u 0 15u 0 15.005u 1 17u 1 17.005u 0 19u 0 19.005u 1 21u 1 21.005u 0)
vc3 c3 0 pwl(0 0 7u 0 7.005u 1 11u 1 11.005u 0 17u 0 17.005u 1 21u 1 21.005u 1 24u 1 24.005u 0)
vc2 c2 0 pwl(0 0 5u 0 5.005u 1 7u 1 7.005u 0 9u 0 9.005u 1 13u 1 13.005u 0 15u 0 15.005u 1 17u 1 17.005u 0 19u 0 19.005u 1 21u 1 21.005u 0)
vc1 c1 0 pwl(0 0 7u 0 7.005u 1 11u 1 11.005u 0 17u 0 17.005u 1 21u 1 21.005u 1 24u 1 24.005u 0)
vc0 c0 0 pwl(0 0 5u 0 5.005u 1 7u 1 7.005u 0 9u 0 9.005u 1 13u 1 13.005u 0 15u 0 15.005u 1 17u 1 17.005u 0 19u 0 19.005u 1 21u 1 21.005u 0)
vct ct 0 pwl(0 1 5u 1 5.005u 0 7u 0 7.005u 1 9u 1 9.005u 0 13u 0 13.005u 1 15u 1 15.005u 0 17u 0 17.005u 1 19u 1 19.005u 0 21u 0 21.005u 1 24u 1 24.005u 0)

* core logic drives the pins at the core rail level through its output resistance
bp4 p4 0 v=v(vddc)*v(c4)
bp3 p3 0 v=v(vddc)*v(c3)
bp2 p2 0 v=v(vddc)*v(c2)
bp1 p1 0 v=v(vddc)*v(c1)
bp0 p0 0 v=v(vddc)*v(c0)
bpt pt 0 v=v(vddc)*v(ct)
rp4 p4 trim4 2k
rp3 p3 trim3 2k
rp2 p2 trim2 2k
rp1 p1 trim1 2k
rp0 p0 trim0 2k
rpt pt tm 2k

xshift vdda 0 vddc trim4 trim3 trim2 trim1 trim0 tm code4 code3 code2 code1 code0 tm_h lshift

* tapsel gate inputs
cl4 code4 0 10f
cl3 code3 0 10f
cl2 code2 0 10f
cl1 code1 0 10f
cl0 code0 0 10f
clt tm_h 0 10f

.control
set num_threads=1
tran 5n 36u 0 20n

* check the taken codes
echo "checking codes 0, 21, 10, 31 at 0.8 V and 1.2 V"
compose tsample values 4.9u 6.9u 8.9u 10.9u 14.9u 16.9u 18.9u 20.9u
compose e4 values 0 1 0 1 0 1 0 1
compose e3 values 0 0 1 1 0 0 1 1
compose e2 values 0 1 0 1 0 1 0 1
compose e1 values 0 0 1 1 0 0 1 1
compose e0 values 0 1 0 1 0 1 0 1
compose et values 1 0 1 0 1 0 1 0
let half = v(vdda)[0]/2
let take = 0
let i = 0
while i < 8
  let t = tsample[i]
  meas tran b4 find v(code4) at=$&t
  meas tran b3 find v(code3) at=$&t
  meas tran b2 find v(code2) at=$&t
  meas tran b1 find v(code1) at=$&t
  meas tran b0 find v(code0) at=$&t
  meas tran bt find v(tm_h) at=$&t
  let wrong = ((b4 gt half) ne e4[i]) + ((b3 gt half) ne e3[i]) + ((b2 gt half) ne e2[i])
  let wrong = wrong + ((b1 gt half) ne e1[i]) + ((b0 gt half) ne e0[i]) + ((bt gt half) ne et[i])
  let take = take + wrong
  echo "sample $&t s: wrong bits $&wrong"
  let i = i + 1
end

* check the preset while vddc is off and while it ramps to 0.6 V
echo "checking the preset below 0.6 V"
let preset = 0
compose wstart values 0.2u 24.5u
compose wstop values 1u 36u
let j = 0
while j < 2
  let t1 = wstart[j]
  let t2 = wstop[j]
  meas tran m4 min v(code4) from=$&t1 to=$&t2
  meas tran m3 min v(code3) from=$&t1 to=$&t2
  meas tran m2 min v(code2) from=$&t1 to=$&t2
  meas tran m1 min v(code1) from=$&t1 to=$&t2
  meas tran m0 min v(code0) from=$&t1 to=$&t2
  meas tran mt max v(tm_h) from=$&t1 to=$&t2
  let wrong = (m4 lt half) + (m3 lt half) + (m2 lt half) + (m1 lt half) + (m0 lt half) + (mt gt half)
  let preset = preset + wrong
  echo "window $&t1 to $&t2 s: wrong bits $&wrong"
  let j = j + 1
end

meas tran release when v(xshift.enable)=$&half rise=1
meas tran vddc_release find v(vddc) when v(xshift.enable)=$&half rise=1
echo "detector release at $&release s, vddc $&vddc_release V"
echo "take_errors = $&take"
echo "preset_errors = $&preset"
.endc
.end
