* Comparator bias mirrors

.subckt bias vdda vss iref itail i2 iok

* Unit PMOS W/L 6u/8u carries iref/5, about 1 uA. The comparator holds itail 1.05 V (slow_cold)
* to 1.90 V (fast_hot) below vdda, and the long channel keeps the ratio close enough there that no
* cascode is used.

* Diode, five units
xpd1 iref iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xpd2 iref iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xpd3 iref iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xpd4 iref iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xpd5 iref iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1

* Comparator tail, ten units (2 x iref)
xpt1 itail iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xpt2 itail iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xpt3 itail iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xpt4 itail iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xpt5 itail iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xpt6 itail iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xpt7 itail iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xpt8 itail iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xpt9 itail iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xpt10 itail iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1

* Comparator second stage, five units (1 x iref)
xps1 i2 iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xps2 i2 iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xps3 i2 iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xps4 i2 iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xps5 i2 iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1

* Ready sensor, two units (0.4 x iref)
xpk1 iok iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xpk2 iok iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1

.ends bias
