* Always-on monitor with the reference core, rails and drivers
.include ../cells/vref.sp
.include ../cells/amp.sp
.include ../cells/iout.sp
.include ../cells/bias.sp
.include ../cells/comp.sp
.include ../cells/ready.sp
.include ../cells/lshift.sp
.include ../cells/outbuf.sp
.include ../cells/string_aon.sp
.include ../cells/tapsel_aon.sp
.include ../cells/bias_aon.sp
.include ../cells/aon.sp

* rails
* The decks set the always-on waveform with alter, because alterparam and reset would load the
* kit's libraries again for every run. Every run starts from the operating point at its first
* level, so the reference starts settled.
vsa vdda_s 0 pwl(0 {vdd} 1u {vdd})
rvdda vdda_s vdda 1
cvdda vdda 0 100p
vsc vddc_s 0 dc {vcore}
rvddc vddc_s vddc 10
cvddc vddc 0 100p

* reference core
xref vdda 0 vref ibamp vref
xamp vdda 0 vref vzt ibamp amp
xout vdda 0 vzt iref iout
xbias vdda 0 iref itail i2 iok bias

* core monitor's comparator and ready block as the bias loads
* The tap sits at 0.7 of the core rail through the string's source impedance.
vtap tapsource 0 {vcore*0.7}
rtap tapsource tap 30k
vmtail itail itailcomp 0
xcomp vdda 0 tap vref itailcomp i2 low comp
xready vdda 0 iok low vref rst_req ready

* monitor under test, fed through ammeters so its own current is read
vmaona vdda vdda_aon 0
vmaonc vddc vddc_aon 0
xaon vdda_aon 0 vddc_aon vref iref trim4 trim3 trim2 trim1 trim0 tm low_aon aon_ok aon

* trim code and test mode from core logic, 2 kohm drivers
* The decks set the code bits and the test-mode waveform with alter.
vbit4 bit4 0 pwl(0 1 1u 1)
vbit3 bit3 0 pwl(0 0 1u 0)
vbit2 bit2 0 pwl(0 0 1u 0)
vbit1 bit1 0 pwl(0 0 1u 0)
vbit0 bit0 0 pwl(0 0 1u 0)
vtmsel tmsel 0 pwl(0 1 1u 1)
btr4 dtr4 0 v = v(vddc) * v(bit4)
btr3 dtr3 0 v = v(vddc) * v(bit3)
btr2 dtr2 0 v = v(vddc) * v(bit2)
btr1 dtr1 0 v = v(vddc) * v(bit1)
btr0 dtr0 0 v = v(vddc) * v(bit0)
btm dtm 0 v = v(vddc) * v(tmsel)
rtr4 dtr4 trim4 2k
rtr3 dtr3 trim3 2k
rtr2 dtr2 trim2 2k
rtr1 dtr1 trim1 2k
rtr0 dtr0 trim0 2k
rtm dtm tm 2k

* aon_ok load: one sg13g2_buf_4 input and 100 fF
xload nload aon_ok vddc 0 sg13g2_buf_4
cload aon_ok 0 100f

* thresholds for the measures
ehalfa halfa 0 vdda 0 0.5
ehalfc halfc 0 vddc 0 0.5

