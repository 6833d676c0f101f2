* Threshold-voltage monitor reference
* After Ueno et al., "A 46-ppm/C Temperature and Process Compensated Current Reference with
* On-Chip Threshold Voltage Monitoring Circuit", section III.A

.subckt vref vdda vss vref ibamp

* Mirror the unit current, about 60 nA
xpm1 pg pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xpm2 n1 pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1

* Set the unit current with a MOS resistor
* xn2 is eight copies of xn1 so that xnr drops n.Vt.ln(8), about 60 mV.
xn1 n1 n1 vss vss sg13_hv_nmos w=8u l=2u ng=1
xn2a e2 n1 nr vss sg13_hv_nmos w=8u l=2u ng=1
xn2b e2 n1 nr vss sg13_hv_nmos w=8u l=2u ng=1
xn2c e2 n1 nr vss sg13_hv_nmos w=8u l=2u ng=1
xn2d e2 n1 nr vss sg13_hv_nmos w=8u l=2u ng=1
xn2e e2 n1 nr vss sg13_hv_nmos w=8u l=2u ng=1
xn2f e2 n1 nr vss sg13_hv_nmos w=8u l=2u ng=1
xn2g e2 n1 nr vss sg13_hv_nmos w=8u l=2u ng=1
xn2h e2 n1 nr vss sg13_hv_nmos w=8u l=2u ng=1
* The resistor's gate sits at vref, so its conductance follows vref - Vth = kappa.T and the
* unit current tracks the weak-inversion scale current over temperature.
xnr nr vref vss vss sg13_hv_nmos w=1u l=20u ng=1

* Close the gate-source loop, vref = Vgs4 - Vgs3 + Vgs6 - Vgs5 + Vgs7
* Every MOS in the loop runs in weak inversion.
* xn4 has the output transistor's channel length, so vref follows that device's threshold.
xpa1 a pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xpa2 a pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xn4 a a vss vss sg13_hv_nmos w=8u l=5u ng=1

* Pair the followers on node b
* xn3 and xn6 share a source because their body effect then cancels in the loop.
xn3a e3 a b vss sg13_hv_nmos w=8u l=2u ng=1
xn3b e3 a b vss sg13_hv_nmos w=8u l=2u ng=1
xn3c e3 a b vss sg13_hv_nmos w=8u l=2u ng=1
xn3d e3 a b vss sg13_hv_nmos w=8u l=2u ng=1
xpc c pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xn6 c c b vss sg13_hv_nmos w=2u l=2u ng=1
xsb1 b n1 vss vss sg13_hv_nmos w=8u l=2u ng=1
xsb2 b n1 vss vss sg13_hv_nmos w=8u l=2u ng=1

* Pair the followers on node d
xn5a e5 c d vss sg13_hv_nmos w=8u l=2u ng=1
xn5b e5 c d vss sg13_hv_nmos w=8u l=2u ng=1
xn5c e5 c d vss sg13_hv_nmos w=8u l=2u ng=1
xn5d e5 c d vss sg13_hv_nmos w=8u l=2u ng=1
* The width of xn7 trims the PTAT term against the falling Vgs4. Four units of current
* feed vref so that the decoupling capacitor charges within a few microseconds.
xpv1 vref pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xpv2 vref pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xpv3 vref pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xpv4 vref pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xn7 vref vref d vss sg13_hv_nmos w=2.6u l=2u ng=1
xsd1 d n1 vss vss sg13_hv_nmos w=8u l=2u ng=1
xsd2 d n1 vss vss sg13_hv_nmos w=8u l=2u ng=1
xsd3 d n1 vss vss sg13_hv_nmos w=8u l=2u ng=1
xsd4 d n1 vss vss sg13_hv_nmos w=8u l=2u ng=1
xsd5 d n1 vss vss sg13_hv_nmos w=8u l=2u ng=1

* Cascode the supply-side drains
* Without them xn2, xn3 and xn5 see the full supply on their drains and vref moves by about
* 10 mV/V, so their drains are held near 0.5 V from a two-diode bias line at about 1.3 V.
xpk vc pg vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xnk1 vc vc k vss sg13_hv_nmos w=8u l=2u ng=1
xnk2 k k vss vss sg13_hv_nmos w=8u l=2u ng=1
xc2 pg vc e2 vss sg13_hv_nmos w=8u l=2u ng=1
xc3 vdda vc e3 vss sg13_hv_nmos w=8u l=2u ng=1
xc5 vdda vc e5 vss sg13_hv_nmos w=8u l=2u ng=1

* Decouple vref
xcv vref vss cap_cmim w=37u l=37u
* Wire to the amplifier, comparator and ready sensor, about 300 um of Metal2
xcw vref vss cparasitic c=25f

* Source the amplifier bias, ten units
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

* Start the core
* Leakage of the wide, short xsl holds s low while the core carries no current, so the
* inverter turns on xsi, which pulls the mirror gate down. A running core lifts s to vdda
* through xss, which then carries only leakage, so this injector draws no static current.
* xss is a half-size mirror copy to keep its leakage well below that of xsl with the core off.
* The 70 fF on s sets how long the injector stays on. Near Vth the core alone charges the vref
* capacitor slowly, while a longer pulse overshoots vref, which then discharges at only one
* unit current. Without the capacitor the bias settled in about 50 us at slow_cold, -40 C, and
* with 0.2 pF in about 20 us.
* Long inverter devices limit the crowbar current while s passes mid-rail.
xss s pg vdda vdda sg13_hv_pmos w=1u l=4u ng=1
xsl s vss vss vss sg13_hv_nmos w=40u l=0.5u ng=1
xcs s vss cap_cmim w=7u l=7u
xsp t s vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1
xsn t s vss vss sg13_hv_nmos w=0.5u l=4u ng=1
xsi pg t vss vss sg13_hv_nmos w=0.5u l=10u ng=1

* Hold a second injector on while vref is low
* The pulse above is timed, and with a 1 ms supply ramp at slow_cold, -40 C the core then sat at
* vref = 0.45 V, where a few nA keep s high. A diode stack draws a bleed of about 30 nA from
* vdda (twice that at fast_hot), and a 1/6.5 copy of it pulls u up against xdet, so xsi2
* pulls the mirror gate down until vref is near its final value, whatever the ramp.
* The copy sets how close: at 1/20 the injector let go about 0.1 V below the final vref and the
* core crept the rest, so vref took 53 us to come within 2 mV at slow_cold, -40 C after a 10 us
* ramp; 1/6.5 gives 16 to 26 us from the ramp start over the six corner and temperature ends
* (block run of the reference core), and a 1/2 copy held the injector on at fast, -40 C, where
* it moved the final vref by 20 mV.
xbp bg bg vdda vdda sg13_hv_pmos w=1u l=4u ng=1
xbn1 bg bg h1 vss sg13_hv_nmos w=0.5u l=200u ng=1
xbn2 h1 h1 vss vss sg13_hv_nmos w=0.5u l=200u ng=1
xbq u bg vdda vdda sg13_hv_pmos w=0.5u l=13u ng=1
xdet u vref vss vss sg13_hv_nmos w=0.5u l=20u ng=1
xsi2 pg u vss vss sg13_hv_nmos w=0.5u l=40u ng=1

.ends vref
