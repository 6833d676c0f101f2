* Always-on comparator bias copies

.subckt bias_aon vdda vss iref itail i2

* Copies of the bias unit (6u/8u, about 1 uA) on its gate line iref, so that the drawn cell stays
* as it is. Four tail units and two second-stage units keep i2 = itail / 2, the ratio comp was
* sized for, at 40 % of the core comparator's current. The 1 us response leaves room for that,
* and the instance then stays near 8 uA with its string.

* comparator tail, four units
xpt1 itail iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xpt2 itail iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xpt3 itail iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xpt4 itail iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1

* comparator second stage, two units
xps1 i2 iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1
xps2 i2 iref vdda vdda sg13_hv_pmos w=6u l=8u ng=1

.ends bias_aon
