Comparator delay for a 30 mV step from 100 mV the other way

.include ../cells/comp.sp
.param vcm=0.8

* supply
vsupply vdda 0 {vdd}

* bias currents through a kit PMOS mirror, 5 uA a unit
ireference biasgate 0 5u
xmbias0 biasgate biasgate vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xmtail1 itail biasgate vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xmtail2 itail biasgate vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xmsecond i2 biasgate vdda vdda sg13_hv_pmos w=2u l=2u ng=1

* reference input, decoupled as in the reference block
vreference refsource 0 {vcm}
rreference refsource inn 10k
xcreference inn 0 cparasitic c=2p

* tap input with the string's source impedance and a 1 ns edge
vtap tapsource 0 pwl(0 {vcm+0.1} 300n {vcm+0.1} 301n {vcm-0.03}
+ 600n {vcm-0.03} 601n {vcm-0.1} 900n {vcm-0.1} 901n {vcm+0.03} 1200n {vcm+0.03})
rtap tapsource inp 30k

xcomp vdda 0 inp inn itail i2 low comp

* load: the selector's inverter, the ready block's inverter and the wire
xmloadp1 loadout1 low vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmloadn1 loadout1 low 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xmloadp2 loadout2 low vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmloadn2 loadout2 low 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xcwlow low 0 cparasitic c=5f

.control
set num_threads=1
let worst_fall = 0
let worst_rise = 0
let failures = 0

* run each common-mode end
foreach level 0.7 1.0
  alterparam vcm = $level
  reset
  tran 0.1n 1200n
  let half = 0.5 * v(vdda)[0]

  * measure both edges, and count any that never comes
  let tfall = -1
  let trise = -1
  meas tran tfall when v(low)=half rise=1 from=300n to=600n
  meas tran trise when v(low)=half fall=1 from=900n to=1200n
  if tfall < 300n
    let failures = failures + 1
  else
    let worst_fall = max(worst_fall, (tfall - 300n) * 1e9)
  end
  if trise < 900n
    let failures = failures + 1
  else
    let worst_rise = max(worst_rise, (trise - 900n) * 1e9)
  end
  echo "common mode $level V: fall edge at $&tfall, rise edge at $&trise"
end

* report the worst edges, or a figure that fails when an edge is missing
if failures > 0
  let worst_fall = 1000
  let worst_rise = 1000
end
echo "delay_fall_ns = $&worst_fall"
echo "delay_rise_ns = $&worst_rise"
.endc
.end
