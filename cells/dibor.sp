* DIBOR top level
.subckt dibor vdda vddc vss trim4 trim3 trim2 trim1 trim0 tm rst_n

* reference core
xvref vdda vss vref ibamp vref
xamp vdda vss vref vzt ibamp amp
xiout vdda vss vzt iref iout
xbias vdda vss iref itail i2 iok bias

* core-rail sensing
xstring vddc vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 string
xtapsel vdda vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 code4 code3 code2 code1 code0 tm_h low vtap tapsel
xcomp vdda vss vtap vref itail i2 low comp

* reset path
xready vdda vss iok low vref rst_req ready
xlshift vdda vss vddc trim4 trim3 trim2 trim1 trim0 tm code4 code3 code2 code1 code0 tm_h lshift
xoutbuf vdda vss vddc rst_req rst_n outbuf

* wire loads between blocks
* Estimated as 0.2 fF per um of Metal2 over the block-to-block distances of a 200 um by 150 um floorplan.
xwvref vref vss cparasitic c=40f
xwvtap vtap vss cparasitic c=20f
xwitail itail vss cparasitic c=10f
xwi2 i2 vss cparasitic c=10f
xwiok iok vss cparasitic c=30f
xwlow low vss cparasitic c=30f
xwreq rst_req vss cparasitic c=30f
xwrst rst_n vss cparasitic c=40f
xwc4 code4 vss cparasitic c=20f
xwc3 code3 vss cparasitic c=20f
xwc2 code2 vss cparasitic c=20f
xwc1 code1 vss cparasitic c=20f
xwc0 code0 vss cparasitic c=20f
xwtm tm_h vss cparasitic c=20f
.ends dibor
