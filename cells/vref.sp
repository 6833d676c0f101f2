* Threshold-voltage monitor reference
* After Ueno et al., "A 46-ppm/C Temperature and Process Compensated Current Reference with
* On-Chip Threshold Voltage Monitoring Circuit", section III.A

* The reference is built from small subcircuits so that the loop testbench can open each of
* its loops at a port.

* Mirror the unit current
* 4u/8u copies keep each mirror error near 2 % for matching. The unit current is about 40 nA
* at typ, 27 C (29 nA at slow_cold, -40 C and 55 nA at fast_hot, 85 C).
.subckt vref_mirror vdda vss pg n1
xpm1 pg pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1
xpm2 n1 pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1
xn1 n1 n1 vss vss sg13_hv_nmos w=8u l=2u ng=1
.ends vref_mirror

* Set the unit current with a MOS resistor
* xn2 is eight copies of xn1 so that xnr drops n.Vt.ln(8), about 60 mV. The resistor's gate
* sits at vref, so its conductance follows vref - Vth and the unit current tracks the
* weak-inversion scale current over temperature.
.subckt vref_multiplier vss pg n1 vc vgate
xc2 pg vc e2 vss sg13_hv_nmos w=8u l=2u ng=1
xn2a e2 n1 nr vss sg13_hv_nmos w=8u l=2u ng=1
xn2b e2 n1 nr vss sg13_hv_nmos w=8u l=2u ng=1
xn2c e2 n1 nr vss sg13_hv_nmos w=8u l=2u ng=1
xn2d e2 n1 nr vss sg13_hv_nmos w=8u l=2u ng=1
xn2e e2 n1 nr vss sg13_hv_nmos w=8u l=2u ng=1
xn2f e2 n1 nr vss sg13_hv_nmos w=8u l=2u ng=1
xn2g e2 n1 nr vss sg13_hv_nmos w=8u l=2u ng=1
xn2h e2 n1 nr vss sg13_hv_nmos w=8u l=2u ng=1
xnr nr vgate vss vss sg13_hv_nmos w=1u l=20u ng=1
.ends vref_multiplier

* Bias the multiplier's cascode
* Two diodes put vc at about 1.11 V at typ (1.37 V at slow_cold, -40 C and 0.87 V at
* fast_hot, 85 C), which holds the drains of xn2 near 0.5 V.
.subckt vref_cascode vdda vss pg vc
xpk vc pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1
xnk1 vc vc k vss sg13_hv_nmos w=8u l=2u ng=1
xnk2 k k vss vss sg13_hv_nmos w=8u l=2u ng=1
.ends vref_cascode

* Follower with its own unit current
* The copy xp sets the follower's current alone. The shunt below closes a flipped-follower
* loop and sinks whatever else reaches the source node, so no difference of mirrored
* currents sets a follower's bias.
.subckt vref_follower vdda vss pg gate source drain
xp drain pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1
xna drain gate source vss sg13_hv_nmos w=8u l=2u ng=1
xnb drain gate source vss sg13_hv_nmos w=8u l=2u ng=1
xnc drain gate source vss sg13_hv_nmos w=8u l=2u ng=1
xnd drain gate source vss sg13_hv_nmos w=8u l=2u ng=1
.ends vref_follower

* Shunt of a flipped follower
* The source node sits at 50 to 150 mV, so xns works in triode. That is harmless because its
* current is set by the loop, not by its own saturation.
.subckt vref_shunt vss drain source
xns source drain vss vss sg13_hv_nmos w=2u l=2u ng=1
xcs drain vss cap_cmim w=5u l=5u
.ends vref_shunt

* Start the core with a timed pulse
* Leakage of the wide, short xsl holds s low while the core carries no current, so the
* inverter turns on xsi, which pulls the mirror gate down. A running core lifts s to vdda
* through xss, which then carries only leakage, so this injector draws no static current.
* xss is a quarter-size mirror copy to keep its leakage well below that of xsl with the core
* off. Long inverter devices limit the crowbar current while s passes mid-rail.
.subckt vref_pulse vdda vss pg
xss s pg vdda vdda sg13_hv_pmos w=1u l=4u ng=1
xsl s vss vss vss sg13_hv_nmos w=40u l=0.5u ng=1
xcs s vss cap_cmim w=7u l=7u
xsp t s vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1
xsn t s vss vss sg13_hv_nmos w=0.5u l=4u ng=1
xsi pg t vss vss sg13_hv_nmos w=0.5u l=10u ng=1
.ends vref_pulse

* Hold a second injector on while vref is low
* The timed pulse alone left the core parked at vref = 0.45 V on a 1 ms ramp at slow_cold,
* -40 C. A diode stack draws a bleed of about 30 nA from vdda, and a 1/6.5 copy of it pulls u
* up against xdet, so xsi2 pulls the mirror gate down until vref is near its final value.
.subckt vref_hold vdda vss pg sense
xbp bg bg vdda vdda sg13_hv_pmos w=1u l=4u ng=1
xbn1 bg bg h1 vss sg13_hv_nmos w=0.5u l=200u ng=1
xbn2 h1 h1 vss vss sg13_hv_nmos w=0.5u l=200u ng=1
xbq u bg vdda vdda sg13_hv_pmos w=0.5u l=13u ng=1
xdet u sense vss vss sg13_hv_nmos w=0.5u l=20u ng=1
xsi2 pg u vss vss sg13_hv_nmos w=0.5u l=40u ng=1
.ends vref_hold

* Feed the core from a filtered local rail
* The core's nanoampere nodes cannot follow a fast always-on edge, because every PMOS well and
* drain junction on vdda injects charge into them. The rhigh resistor and the MIM capacitor
* give the rail a time constant of a few microseconds. vref moves by less than 1 mV for a
* 1 V change of the rail in steady state, so the resistor's drop costs nothing. The NMOS
* diode charges the rail during a power-up edge and stays off in normal operation.
.subckt vref_rail vdda vss vloc
xrra vdda r1 vss rhigh w=0.5u l=55u
xrrb r1 r2 vss rhigh w=0.5u l=55u
xrrc r2 vloc vss rhigh w=0.5u l=55u
xdr vdda vdda vloc vss sg13_hv_nmos w=2u l=1u ng=1
xcr vloc vss cap_cmim w=58u l=58u
.ends vref_rail

* Sink the unit current in the threshold-voltage device
* xn4 has the output transistor's channel length, so vref follows that device's threshold.
.subckt vref_diode vdda vss pg a
xpa1 a pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1
xpa2 a pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1
xn4 a a vss vss sg13_hv_nmos w=8u l=5u ng=1
.ends vref_diode

* Lift node b by a diode
* xn3 (in the follower on b) and xn6 share a source because their body effect then cancels in
* the loop.
.subckt vref_level vdda vss pg b c
xpc c pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1
xn6 c c b vss sg13_hv_nmos w=2u l=2u ng=1
.ends vref_level

* Drive vref from node d
* The width of xn7 trims the PTAT term against the falling Vgs4. Four units of current feed
* vref so that the decoupling capacitor charges within a few microseconds.
.subckt vref_output vdda vss pg d vref
xpv1 vref pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1
xpv2 vref pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1
xpv3 vref pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1
xpv4 vref pg vdda vdda sg13_hv_pmos w=4u l=8u ng=1
xn7 vref vref d vss sg13_hv_nmos w=3.5u l=2u ng=1
.ends vref_output

* Source the amplifier bias, ten units
* The amplifier's bias needs no matching, so these copies stay small to keep the load on the
* mirror gate, and the start-up time, down.
.subckt vref_source vdda pg ibamp
xpb1 ibamp pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xpb2 ibamp pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xpb3 ibamp pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xpb4 ibamp pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xpb5 ibamp pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xpb6 ibamp pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xpb7 ibamp pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xpb8 ibamp pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xpb9 ibamp pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xpb10 ibamp pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1
.ends vref_source

* The loop testbench wires these pieces exactly as below, with a probe at each loop's port.
.subckt vref vdda vss vref ibamp

* Filter the supply
xrail vdda vss vloc vref_rail

* Generate the unit current
xmirror vloc vss pg n1 vref_mirror
xmult vss pg n1 vc vref vref_multiplier
xcasc vloc vss pg vc vref_cascode

* Close the gate-source loop, vref = Vgs4 - Vgs3 + Vgs6 - Vgs5 + Vgs7
* Every MOS in the loop runs in weak inversion.
xdiode vloc vss pg a vref_diode
xfb vloc vss pg a b e3 vref_follower
xsb vss e3 b vref_shunt
xlevel vloc vss pg b c vref_level
xfd vloc vss pg c d e5 vref_follower
xsd vss e5 d vref_shunt
xout vloc vss pg d vref vref_output

* Decouple vref
xcv vref vss cap_cmim w=37u l=37u

* Bias the amplifier
xsource vloc pg ibamp vref_source

* Start the core
xpulse vloc vss pg vref_pulse
xhold vloc vss pg vref vref_hold

.ends vref
