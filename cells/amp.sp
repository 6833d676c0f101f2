* Zero-TC gate-voltage amplifier
* After Ueno et al., "A 46-ppm/C Temperature and Process Compensated Current Reference with
* On-Chip Threshold Voltage Monitoring Circuit", section III.B, vzt = vref x (1 + R1/R2)

* The op-amp and the divider are separate subcircuits so that the stability testbench can open
* the loop between them.

.subckt amp_core vdda vss inp inn out ibamp

* Mirror the bias from the reference
xnb1 ibamp ibamp vss vss sg13_hv_nmos w=4u l=4u ng=1
xnb2 pb ibamp vss vss sg13_hv_nmos w=4u l=4u ng=1
xpb pb pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1

* Feed the tail, two units
xpt1 tail pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1
xpt2 tail pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1

* Input pair in weak inversion
* inn drives the side with the mirror diode, so inp is the noninverting input. The bodies sit
* on the tail, because with them on vdda the gate-body capacitance pulled vref along with a
* supply step.
xpi1 x inn tail tail sg13_hv_pmos w=8u l=2u ng=1
xpi2 y inp tail tail sg13_hv_pmos w=8u l=2u ng=1
xnl1 x x vss vss sg13_hv_nmos w=4u l=4u ng=1
xnl2 y x vss vss sg13_hv_nmos w=4u l=4u ng=1

* Drive the output
* Eight load units carry about 2.2 uA at slow_cold, -40 C, where the divider's 1 uA leaves
* about 1.2 uA in the second stage. That current sets the second pole, and the phase margin
* is least there.
xpo1 out pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1
xpo2 out pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1
xpo3 out pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1
xpo4 out pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1
xpo5 out pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1
xpo6 out pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1
xpo7 out pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1
xpo8 out pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1
xno1 out y vss vss sg13_hv_nmos w=4u l=4u ng=1
xno2 out y vss vss sg13_hv_nmos w=4u l=4u ng=1
xno3 out y vss vss sg13_hv_nmos w=4u l=4u ng=1

* Compensate, 1 pF with a nulling resistor of about 50 kOhm
xrz y z vss rppd w=0.5u l=96u
xcc z out cap_cmim w=26u l=26u

.ends amp_core

.subckt amp_divider out fb vss

* Eq. (11) of the paper gives R1/R2 = 0.15 for its own process. On this kit the output
* transistor (W/L 2u/5u) has its zero-TC gate voltage near 1.1 V against vref near 0.76 V,
* so R1/R2 = 9/20 was set by sweeping the comparator bias current over temperature at the
* typical, slow and fast corners. Equal rppd units let the pair be drawn in common centroid
* with dummies.

* R1, out to fb
xr1a out r1 vss rppd w=0.5u l=72u
xr1b r1 r2 vss rppd w=0.5u l=72u
xr1c r2 r3 vss rppd w=0.5u l=72u
xr1d r3 r4 vss rppd w=0.5u l=72u
xr1e r4 r5 vss rppd w=0.5u l=72u
xr1f r5 r6 vss rppd w=0.5u l=72u
xr1g r6 r7 vss rppd w=0.5u l=72u
xr1h r7 r8 vss rppd w=0.5u l=72u
xr1i r8 fb vss rppd w=0.5u l=72u

* R2, fb to vss
xr2a fb s1 vss rppd w=0.5u l=72u
xr2b s1 s2 vss rppd w=0.5u l=72u
xr2c s2 s3 vss rppd w=0.5u l=72u
xr2d s3 s4 vss rppd w=0.5u l=72u
xr2e s4 s5 vss rppd w=0.5u l=72u
xr2f s5 s6 vss rppd w=0.5u l=72u
xr2g s6 s7 vss rppd w=0.5u l=72u
xr2h s7 s8 vss rppd w=0.5u l=72u
xr2i s8 s9 vss rppd w=0.5u l=72u
xr2j s9 s10 vss rppd w=0.5u l=72u
xr2k s10 s11 vss rppd w=0.5u l=72u
xr2l s11 s12 vss rppd w=0.5u l=72u
xr2m s12 s13 vss rppd w=0.5u l=72u
xr2n s13 s14 vss rppd w=0.5u l=72u
xr2o s14 s15 vss rppd w=0.5u l=72u
xr2p s15 s16 vss rppd w=0.5u l=72u
xr2q s16 s17 vss rppd w=0.5u l=72u
xr2r s17 s18 vss rppd w=0.5u l=72u
xr2s s18 s19 vss rppd w=0.5u l=72u
xr2t s19 vss vss rppd w=0.5u l=72u

.ends amp_divider

.subckt amp vdda vss vref vzt ibamp
xcore vdda vss vref fb vzt ibamp amp_core
xdiv vzt fb vss amp_divider
.ends amp
