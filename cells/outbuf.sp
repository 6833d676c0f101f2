* Reset output buffer
.subckt outbuf vdda vss vddc rst_req rst_n

* input stage, kept small for the ready keeper
xmp1 nreq rst_req vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmn1 nreq rst_req vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* drive stage
xmp2 drive nreq vdda vdda sg13_hv_pmos w=4u l=0.45u ng=1
xmn2 drive nreq vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* output inverter
* The PMOS sits on vddc with its bulk there, and its gate swings to vdda, so it is fully off
* while reset is asserted. The NMOS gate also swings to vdda and keeps about 3 V of drive
* whatever level vddc has fallen to.
xmp3 rst_n drive vddc vddc sg13_hv_pmos w=6u l=0.45u ng=2
xmn3 rst_n drive vss vss sg13_hv_nmos w=4u l=0.45u ng=2

* wire to the core domain, about 100 um of Metal2
xcw rst_n vss cparasitic c=10f
.ends outbuf
