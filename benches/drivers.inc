* Core-logic drivers for trim and tm
* Each pin swings to the core rail through 2 kohm, as a core-domain gate would drive it. The nodes bit4 to
* bit0 and tmsel carry the logic levels as 0 or 1, with finite edges.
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
