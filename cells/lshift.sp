* Trim level shifters
.subckt lshift vdda vss vddc trim4 trim3 trim2 trim1 trim0 tm code4 code3 code2 code1 code0 tm_h

* code bits, preset to one
xbit4 vdda vss vddc trim4 code4 preset enable lshift_one
xbit3 vdda vss vddc trim3 code3 preset enable lshift_one
xbit2 vdda vss vddc trim2 code2 preset enable lshift_one
xbit1 vdda vss vddc trim1 code1 preset enable lshift_one
xbit0 vdda vss vddc trim0 code0 preset enable lshift_one

* test mode, preset to zero
xtest vdda vss vddc tm tm_h preset enable lshift_zero

* core rail detector
* The threshold follows the hv NMOS threshold, about 0.66 V at fast_hot and 0.75 V at
* slow_cold. The rhigh pull-up is used instead of a long PMOS because its current falls
* when the NMOS is slow and cold, which narrows that spread.
xrd1 vdda rd1 vss rhigh w=0.5u l=140u
xrd2 rd1 rd2 vss rhigh w=0.5u l=140u
xrd3 rd2 rd3 vss rhigh w=0.5u l=140u
xrd4 rd3 rd4 vss rhigh w=0.5u l=140u
xrd5 rd4 rd5 vss rhigh w=0.5u l=140u
xrd6 rd5 rd6 vss rhigh w=0.5u l=140u
xrd7 rd6 rd7 vss rhigh w=0.5u l=140u
xrd8 rd7 rd8 vss rhigh w=0.5u l=140u
xrd9 rd8 rd9 vss rhigh w=0.5u l=140u
xrd10 rd9 rd10 vss rhigh w=0.5u l=140u
xrd11 rd10 rd11 vss rhigh w=0.5u l=140u
xrd12 rd11 rd12 vss rhigh w=0.5u l=140u
xrd13 rd12 rd13 vss rhigh w=0.5u l=140u
xrd14 rd13 rd14 vss rhigh w=0.5u l=140u
xrd15 rd14 rd15 vss rhigh w=0.5u l=140u
xrd16 rd15 sense vss rhigh w=0.5u l=140u
xmd sense vddc vss vss sg13_hv_nmos w=1.5u l=4u ng=1

* preset and enable
xmp1 enable sense vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
xmn1 enable sense vss vss sg13_hv_nmos w=0.5u l=2u ng=1
xmp2 preset enable vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xmn2 preset enable vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* preset and enable run along all six shifters, about 60 um of Metal1 each
xcw1 preset vss cparasitic c=6f
xcw2 enable vss cparasitic c=6f
.ends lshift

* Shifter with a preset to one
.subckt lshift_one vdda vss vddc in out preset enable

* core-domain complement
* lv devices are used because hv ones have about 80 mV of overdrive at 0.8 V, slow_cold.
xmpi inb in vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1
xmni inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* cross-coupled pull-ups, long enough to lose to the inputs at 0.8 V
xmp1 out outb vdda vdda sg13_hv_pmos w=0.3u l=5u ng=1
xmp2 outb out vdda vdda sg13_hv_pmos w=0.3u l=5u ng=1

* inputs, cut off during preset
xmn1 x1 in vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xme1 outb enable x1 vss sg13_hv_nmos w=4u l=0.45u ng=1
xmn2 x2 inb vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xme2 out enable x2 vss sg13_hv_nmos w=4u l=0.45u ng=1

* preset
xmpr outb preset vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends lshift_one

* Shifter with a preset to zero
.subckt lshift_zero vdda vss vddc in out preset enable

* core-domain complement
* lv devices for the same reason as in lshift_one
xmpi inb in vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1
xmni inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* cross-coupled pull-ups
xmp1 out outb vdda vdda sg13_hv_pmos w=0.3u l=5u ng=1
xmp2 outb out vdda vdda sg13_hv_pmos w=0.3u l=5u ng=1

* inputs, cut off during preset
xmn1 x1 in vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xme1 outb enable x1 vss sg13_hv_nmos w=4u l=0.45u ng=1
xmn2 x2 inb vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xme2 out enable x2 vss sg13_hv_nmos w=4u l=0.45u ng=1

* preset
xmpr out preset vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends lshift_zero
