* Fuse read path
.subckt fuse vdda vss vddc fuse4 fuse3 fuse2 fuse1 fuse0 fuse_aon4 fuse_aon3 fuse_aon2 fuse_aon1 fuse_aon0
+ fuse_en tm_h code4 code3 code2 code1 code0 code_aon4 code_aon3 code_aon2 code_aon1 code_aon0 start
+ sel4 sel3 sel2 sel1 sel0 sel_aon4 sel_aon3 sel_aon2 sel_aon1 sel_aon0 reading

* start and clear
* The latches clear while start is low. start falls at every always-on power-up and dip that the
* ready block sees, and a dip deep enough to upset a latch always takes the rail below that level.
xmp1 clear start vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmn1 clear start vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmp2 go clear vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmn2 go clear vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* bit steps, 120 to 150 ns each
xstep1 vdda vss clear done1 doneb1 fuse_delay
xstep2 vdda vss doneb1 done2 doneb2 fuse_delay
xstep3 vdda vss doneb2 done3 doneb3 fuse_delay
xstep4 vdda vss doneb3 done4 doneb4 fuse_delay
xstep5 vdda vss doneb4 done5 doneb5 fuse_delay
xstep6 vdda vss doneb5 done6 doneb6 fuse_delay
xstep7 vdda vss doneb6 done7 doneb7 fuse_delay
xstep8 vdda vss doneb7 done8 doneb8 fuse_delay
xstep9 vdda vss doneb8 done9 doneb9 fuse_delay
xstep10 vdda vss doneb9 done10 doneb10 fuse_delay

* hold after the last bit, about 90 ns
xhold vdda vss doneb10 done11 doneb11 fuse_hold

* bit phases
* Each phase ends on the next step's early node and the next phase starts on its late node, so
* two fuses are never selected together and a latch closes before the next bit reaches it.
xphase0 vdda vss go doneb1 phase0 fuse_and
xphase1 vdda vss done1 doneb2 phase1 fuse_and
xphase2 vdda vss done2 doneb3 phase2 fuse_and
xphase3 vdda vss done3 doneb4 phase3 fuse_and
xphase4 vdda vss done4 doneb5 phase4 fuse_and
xphase5 vdda vss done5 doneb6 phase5 fuse_and
xphase6 vdda vss done6 doneb7 phase6 fuse_and
xphase7 vdda vss done7 doneb8 phase7 fuse_and
xphase8 vdda vss done8 doneb9 phase8 fuse_and
xphase9 vdda vss done9 doneb10 phase9 fuse_and

* sense enable
xmp3 senseb go vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmp4 senseb doneb10 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmn3 senseb go nsense vss sg13_hv_nmos w=1u l=0.45u ng=1
xmn4 nsense doneb10 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmp5 sense senseb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xmn5 sense senseb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* reading until the hold ends
xmp6 readingb doneb11 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmn6 readingb doneb11 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmp7 reading readingb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xmn7 reading readingb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* fuse branch, about 35 uA at 3.3 V
* The branch is a divider, so the sense level is a ratio of rppd values and moves with neither
* supply nor corner. The lower part lifts the sense level to about 0.85 V for the PMOS pair.
xmp8 top senseb vdda vdda sg13_hv_pmos w=4u l=0.45u ng=1
xrt1 top fsense vss rppd w=0.5u l=136u
xrb1 fsense bottom vss rppd w=0.5u l=44.5u
xms0 bottom phase0 fuse0 vss sg13_hv_nmos w=4u l=0.45u ng=1
xms1 bottom phase1 fuse1 vss sg13_hv_nmos w=4u l=0.45u ng=1
xms2 bottom phase2 fuse2 vss sg13_hv_nmos w=4u l=0.45u ng=1
xms3 bottom phase3 fuse3 vss sg13_hv_nmos w=4u l=0.45u ng=1
xms4 bottom phase4 fuse4 vss sg13_hv_nmos w=4u l=0.45u ng=1
xms5 bottom phase5 fuse_aon0 vss sg13_hv_nmos w=4u l=0.45u ng=1
xms6 bottom phase6 fuse_aon1 vss sg13_hv_nmos w=4u l=0.45u ng=1
xms7 bottom phase7 fuse_aon2 vss sg13_hv_nmos w=4u l=0.45u ng=1
xms8 bottom phase8 fuse_aon3 vss sg13_hv_nmos w=4u l=0.45u ng=1
xms9 bottom phase9 fuse_aon4 vss sg13_hv_nmos w=4u l=0.45u ng=1

* reference branch, a quarter of the fuse branch current
* Every part of the fuse branch is repeated four times in series, the 1.6 kohm reference
* included, so the reference level equals a 1.6 kohm fuse. A switch sits below each reference
* unit to match the select switch and its low source level.
xmp9 rtop senseb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xrt2 rtop rt2 vss rppd w=0.5u l=136u
xrt3 rt2 rt3 vss rppd w=0.5u l=136u
xrt4 rt3 rt4 vss rppd w=0.5u l=136u
xrt5 rt4 rsense vss rppd w=0.5u l=136u
xrb2 rsense rb2 vss rppd w=0.5u l=44.5u
xrb3 rb2 rb3 vss rppd w=0.5u l=44.5u
xrb4 rb3 rb4 vss rppd w=0.5u l=44.5u
xrb5 rb4 rr1 vss rppd w=0.5u l=44.5u
xrr1 rr1 rs1 vss rppd w=0.5u l=2.84u
xmr1 rs1 sense rr2 vss sg13_hv_nmos w=4u l=0.45u ng=1
xrr2 rr2 rs2 vss rppd w=0.5u l=2.84u
xmr2 rs2 sense rr3 vss sg13_hv_nmos w=4u l=0.45u ng=1
xrr3 rr3 rs3 vss rppd w=0.5u l=2.84u
xmr3 rs3 sense rr4 vss sg13_hv_nmos w=4u l=0.45u ng=1
xrr4 rr4 rs4 vss rppd w=0.5u l=2.84u
xmr4 rs4 sense vss vss sg13_hv_nmos w=4u l=0.45u ng=1

* comparator, PMOS pair with a resistor tail
* The tail is a resistor because the block has no bias current of its own; it gives 7 to 13 uA
* over supply and corner, which only sets the speed.
xmp10 tailtop senseb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xrtail tailtop tail vss rppd w=0.5u l=300u
xmp11 left fsense tail vdda sg13_hv_pmos w=10u l=1u ng=2
xmp12 right rsense tail vdda sg13_hv_pmos w=10u l=1u ng=2
xmn11 left left vss vss sg13_hv_nmos w=2u l=2u ng=1
xmn12 right left vss vss sg13_hv_nmos w=2u l=2u ng=1

* park the output low between reads
xmn13 right senseb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* bit decision, high for a blown fuse
* The first inverter is skewed low because the pair output only swings up to the tail node.
xmp14 blownb right vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1
xmn14 blownb right vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmp15 blown blownb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmn15 blown blownb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* fuse_en shifter
* It runs without the preset because below a 0.7 V core rail the core monitor holds reset
* whatever code it is given.
xshift vdda vss vddc fuse_en fuse_en_h vss vdda lshift_zero

* latched code select, pins in test mode
xmp16 fuse_en_b fuse_en_h vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmn16 fuse_en_b fuse_en_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmp17 nuse fuse_en_b vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xmp18 use tm_h nuse vdda sg13_hv_pmos w=2u l=0.45u ng=1
xmn17 use fuse_en_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmn18 use tm_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmp19 useb use vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xmn19 useb use vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* bits, core code then always-on code
xbit0 vdda vss clear phase0 blown blownb use useb code0 sel0 fuse_bit
xbit1 vdda vss clear phase1 blown blownb use useb code1 sel1 fuse_bit
xbit2 vdda vss clear phase2 blown blownb use useb code2 sel2 fuse_bit
xbit3 vdda vss clear phase3 blown blownb use useb code3 sel3 fuse_bit
xbit4 vdda vss clear phase4 blown blownb use useb code4 sel4 fuse_bit
xbit5 vdda vss clear phase5 blown blownb use useb code_aon0 sel_aon0 fuse_bit
xbit6 vdda vss clear phase6 blown blownb use useb code_aon1 sel_aon1 fuse_bit
xbit7 vdda vss clear phase7 blown blownb use useb code_aon2 sel_aon2 fuse_bit
xbit8 vdda vss clear phase8 blown blownb use useb code_aon3 sel_aon3 fuse_bit
xbit9 vdda vss clear phase9 blown blownb use useb code_aon4 sel_aon4 fuse_bit

* blown, blownb and the select lines run along the ten bits, about 100 um of Metal1 each
xcw1 blown vss cparasitic c=10f
xcw2 blownb vss cparasitic c=10f
xcw3 bottom vss cparasitic c=20f
xcw4 use vss cparasitic c=10f
xcw5 useb vss cparasitic c=10f
.ends fuse

* Read step: out rises about 105 to 135 ns after inb falls, and falls with it
.subckt fuse_delay vdda vss inb out outb

* charge through rhigh, discharge at once
xmp2 charge inb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xr1 charge ramp vss rhigh w=0.5u l=140u
xmn2 ramp inb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* 15 um square keeps the ten steps within 2 us at slow_cold, -40 C, where rhigh is highest
xc1 ramp vss cap_cmim w=15u l=15u

* threshold at about half the rail
* The devices are 8 um long because a 2 um pair drew about 50 uA of crowbar current at every step.
xmp3 outb ramp vdda vdda sg13_hv_pmos w=0.5u l=8u ng=1
xmn3 outb ramp vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmp4 out outb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmn4 out outb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends fuse_delay

* Hold step after the last bit
.subckt fuse_hold vdda vss inb out outb
xmp2 charge inb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xr1 charge ramp vss rhigh w=0.5u l=140u
xmn2 ramp inb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xc1 ramp vss cap_cmim w=14u l=14u
xmp3 outb ramp vdda vdda sg13_hv_pmos w=0.5u l=8u ng=1
xmn3 outb ramp vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmp4 out outb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmn4 out outb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends fuse_hold

* Two-input AND
.subckt fuse_and vdda vss a b out
xmp1 outb a vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmp2 outb b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmn1 outb a stack vss sg13_hv_nmos w=1u l=0.45u ng=1
xmn2 stack b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmp3 out outb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xmn3 out outb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends fuse_and

* Fuse bit: latch, clear to one, and code select
.subckt fuse_bit vdda vss clear phase blown blownb use useb code sel

* latch, weak so that the write stacks win
* The bit side is wider because it drives the tap selector through the select gate.
xmp1 bit bitb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmn1 bit bitb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmp2 bitb bit vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1
xmn2 bitb bit vss vss sg13_hv_nmos w=0.5u l=1u ng=1

* write one on a blown fuse or on clear, zero on an intact fuse
xmn3 bitb phase set vss sg13_hv_nmos w=2u l=0.45u ng=1
xmn4 set blown vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmn5 bitb clear vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmn6 bit phase unset vss sg13_hv_nmos w=2u l=0.45u ng=1
xmn7 unset blownb vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* select by transmission gates
xmp9 bit useb sel vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmn9 bit use sel vss sg13_hv_nmos w=1u l=0.45u ng=1
xmp10 code use sel vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmn10 code useb sel vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends fuse_bit
