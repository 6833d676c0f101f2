* DIBOR with its supplies and load
.include ../cells/dibor.sp
xdut vdda vddc 0 trim4 trim3 trim2 trim1 trim0 tm rst_n dibor

* supply source impedance
* The benches name their sources vsa (always-on rail) and vsc (core rail).
rvdda vdda_s vdda 1
cvdda vdda 0 100p
rvddc vddc_s vddc 10
cvddc vddc 0 100p

* reset load: one buffer input and 100 fF
* The buffer's supply follows the core rail from its own source, so its current stays out of the macro's.
evddl vddl 0 vddc 0 1
xload nload rst_n vddl 0 sg13g2_buf_4
cload rst_n 0 100f

* logic threshold of the load and temperature probe
ehalf half 0 vddc 0 0.5
vtprobe tprobe 0 1
rtprobe tprobe 0 1meg
