* Core-rail comparator

.subckt comp vdda vss inp inn itail i2 low

* input pair
* Bodies sit on the tail node, not on vdda. Body effect would raise the tail voltage and
* take headroom from the tail mirror device in bias at 3.0 V.
xm1 stage1 inp itail itail sg13_hv_pmos w=2u l=1u ng=1
xm2 mirror inn itail itail sg13_hv_pmos w=2u l=1u ng=1

* mirror load
* Long channel for matching. The diode sits on the inn side, so stage1 rises when inp < inn.
xm3 mirror mirror vss vss sg13_hv_nmos w=2u l=2u ng=1
xm4 stage1 mirror vss vss sg13_hv_nmos w=2u l=2u ng=1

* second stage, loaded by i2
* Same W/L as the mirror, so it sinks i2 = itail / 2 at zero input. A quarter of the mirror's
* area keeps the gate load on stage1 small, which halves the delay.
xm5 i2 stage1 vss vss sg13_hv_nmos w=1u l=1u ng=1

* output inverter
xm6 low i2 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xm7 low i2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* internal wires, about 10 um of Metal1 each
xcwstage1 stage1 vss cparasitic c=1f
xcwstage2 i2 vss cparasitic c=1f

.ends comp
