* Reference core and reset path for the model's block runs
* The comparator judges a tap source against the real vref with the real bias, and drives the
* ready block and output stage as in the macro. vtap comes through the string's Thevenin
* resistance, and low carries the tap selector's input inverter.
.param supply = {vdd}
.param center = 0.76
.param start = {vdd}
.param finish = {vdd}
vpasses passes 0 dc {passes}

* rails
* The always-on rail can step from start to finish at 2 us, so a run from below the ready block's
* rail level can time its release.
vsa vdda_s 0 dc {supply} pwl(0 {start} 2u {start} 3u {finish})
rvdda vdda_s vdda 1
cvdda vdda 0 100p
vsc vddc 0 dc 1.08

* reference core
xvref vdda 0 vref ibamp vref
xamp vdda 0 vref vzt ibamp amp
xiout vdda 0 vzt iref iout
xbias vdda 0 iref itail i2 iok bias

* comparator on a tap source
vtap tapsource 0 dc {center + 0.1} pwl(0 {center + 0.1} 0.3u {center + 0.1} 0.301u {center - 0.03}
+ 0.8u {center - 0.03} 0.801u {center - 0.1} 1.3u {center - 0.1} 1.301u {center + 0.03} 1.8u {center + 0.03}
+ 1.801u {center + 0.1})
rtap tapsource vtap 25k
xcomp vdda 0 vtap vref itail i2 low comp

* tap selector's input inverter on low
xmlowp lowload low vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmlown lowload low 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1

* reset path
xready vdda 0 iok low vref rst_req ready
xoutbuf vdda 0 vddc rst_req rst_n outbuf

* reset load: one buffer input and 100 fF
xload nload rst_n vddc 0 sg13g2_buf_4
cload rst_n 0 100f

* wire loads as in the macro
xwvref vref 0 cparasitic c=40f
xwvtap vtap 0 cparasitic c=20f
xwitail itail 0 cparasitic c=10f
xwi2 i2 0 cparasitic c=10f
xwiok iok 0 cparasitic c=30f
xwlow low 0 cparasitic c=30f
xwreq rst_req 0 cparasitic c=30f
xwrst rst_n 0 cparasitic c=40f
