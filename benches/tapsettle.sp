Tap settling after a core-rail step, code 16

.include ../cells/string.sp
.include ../cells/tapsel.sp
.include ../cells/comp.sp

* supplies: the core rail steps from 1.20 to 1.00 V with a 10 ns edge
vsupply vdda 0 {vdd}
vcore coresource 0 pwl(0 {vcore} 50n {vcore} 60n 1.0 300n 1.0)
rcore coresource vddc 1

* code 16 from the level shifters, normal mode, hysteresis tap held off
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vtestmode tm_h 0 0
vlow low 0 0

xstring vddc 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 string
xtapsel vdda 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34
+ code4 code3 code2 code1 code0 tm_h low vtap tapsel

* comparator as the real load on vtap, biased through a kit PMOS mirror
ireference biasgate 0 5u
xmbias0 biasgate biasgate vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xmtail1 itail biasgate vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xmtail2 itail biasgate vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xmsecond i2 biasgate vdda vdda sg13_hv_pmos w=2u l=2u ng=1
vreference refsource 0 0.8
rreference refsource inn 10k
xcreference inn 0 cparasitic c=2p
xcomp vdda 0 vtap inn itail i2 compout comp

.control
set num_threads=1
tran 20p 300n 0 100p

* find the final level and the last time vtap is more than 1 mV from it
let final = v(vtap)[length(v(vtap)) - 1]
let error = abs(v(vtap) - final)
let settle = 1000
let tsettle = -1
meas tran tsettle when error=1m cross=last
if tsettle > 0
  let settle = (tsettle - 60n) * 1e9
end
echo "vtap from $&v(vtap)[0] V to $&final V"
echo "settle_ns = $&settle"
.endc
.end
