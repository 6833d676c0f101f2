* Model parameters of the string and tap selector
* The runner sets passes to 1 for the run's corner alone, or to 2 for the trim condition as well.
* A DC sweep of codeset steps the selector's code inputs through every code at the always-on
* level, with low off for the falling-trip tap T(k) and on for the rising-trip tap T(k+3).
.param supply = {vdd}
vpasses passes 0 dc {passes}
vsa vdda 0 dc {supply}
vsc vddc 0 dc 1.08
vcodeset codeset 0 dc 0
bcode4 code4 0 v = v(vdda) * (floor(v(codeset) / 16 + 0.01) - 2 * floor(v(codeset) / 32 + 0.01))
bcode3 code3 0 v = v(vdda) * (floor(v(codeset) / 8 + 0.01) - 2 * floor(v(codeset) / 16 + 0.01))
bcode2 code2 0 v = v(vdda) * (floor(v(codeset) / 4 + 0.01) - 2 * floor(v(codeset) / 8 + 0.01))
bcode1 code1 0 v = v(vdda) * (floor(v(codeset) / 2 + 0.01) - 2 * floor(v(codeset) / 4 + 0.01))
bcode0 code0 0 v = v(vdda) * (floor(v(codeset) + 0.01) - 2 * floor(v(codeset) / 2 + 0.01))
vtestmode tm_h 0 dc 0
vlow low 0 dc 0

xstring vddc 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 string
xtapsel vdda 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34
+ code4 code3 code2 code1 code0 tm_h low vtap tapsel

.control
set num_threads=1

* tap ratios of every code at the run's corner, then at the trim condition
let pass_count = @vpasses[dc]
set pass_limit = $&pass_count
set condition = run
foreach pass 1 2
  if $pass > $pass_limit
    break
  end
  if $pass = 2
    set condition = trim
    option temp=27
    alter vsa dc = 3.3
  end
  set tap = tap_ratio
  foreach low_on 0 1
    let low_level = 0.0
    if $low_on = 1
      set tap = hysteresis_ratio
      let low_level = v(vdda)[0]
    end
    alter vlow dc = $&low_level
    dc vcodeset 0 31 1
    let ratio = v(vtap) / v(vddc)
    let code = 0
    while code < 32
      let value = ratio[code]
      echo "model: $condition $tap $&code $&value"
      let code = code + 1
    end
  end
end
.endc
