* Always-on rail monitor
.subckt aon vdda vss vddc vref iref trim_aon4 trim_aon3 trim_aon2 trim_aon1 trim_aon0 tm
+ low_aon aon_ok

* tap string on the watched rail
xstring vdda vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 string_aon

* tap select, T(k) falling and T(k+2) rising
xtapsel vdda vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 code4 code3 code2 code1 code0 tm_h low_aon
+ vtap tapsel_aon

* comparator on vref
xbias vdda vss iref itail i2 bias_aon
xcomp vdda vss vtap vref itail i2 low_aon comp

* trim and test mode from the core domain
* The shifters preset the code to 31 (falling trip near 3.18 V) and tm_h to 0 while vddc is
* below about 0.7 V, so low_aon stays asserted on a 3.0 V rail until the core code is readable.
xlshift vdda vss vddc trim_aon4 trim_aon3 trim_aon2 trim_aon1 trim_aon0 tm code4 code3 code2
+ code1 code0 tm_h lshift

* core-domain status, held low without vdda
xoutbuf vdda vss vddc low_aon aon_ok outbuf

* wire loads between blocks
* Estimated as 0.2 fF per um of Metal2 over a 150 um by 60 um strip beside the core monitor.
xwvref vref vss cparasitic c=20f
xwvtap vtap vss cparasitic c=10f
xwitail itail vss cparasitic c=10f
xwi2 i2 vss cparasitic c=10f
xwiref iref vss cparasitic c=30f
xwlow low_aon vss cparasitic c=20f
xwc4 code4 vss cparasitic c=10f
xwc3 code3 vss cparasitic c=10f
xwc2 code2 vss cparasitic c=10f
xwc1 code1 vss cparasitic c=10f
xwc0 code0 vss cparasitic c=10f
xwtm tm_h vss cparasitic c=10f
.ends aon
