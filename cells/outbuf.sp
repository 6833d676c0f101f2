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
xmp3 rst_n drive pullup vddc sg13_hv_pmos w=6u l=0.45u ng=2
xmn3 rst_n drive vss vss sg13_hv_nmos w=4u l=0.45u ng=2

* half of vdda for the hold detector
xrh1 vdda rh1 vss rhigh w=0.5u l=140u
xrh2 rh1 rh2 vss rhigh w=0.5u l=140u
xrh3 rh2 rh3 vss rhigh w=0.5u l=140u
xrh4 rh3 rh4 vss rhigh w=0.5u l=140u
xrh5 rh4 rh5 vss rhigh w=0.5u l=140u
xrh6 rh5 rh6 vss rhigh w=0.5u l=140u
xrh7 rh6 rh7 vss rhigh w=0.5u l=140u
xrh8 rh7 rh8 vss rhigh w=0.5u l=140u
xrh9 rh8 rh9 vss rhigh w=0.5u l=140u
xrh10 rh9 sense vss rhigh w=0.5u l=140u
xrl1 sense rl1 vss rhigh w=0.5u l=140u
xrl2 rl1 rl2 vss rhigh w=0.5u l=140u
xrl3 rl2 rl3 vss rhigh w=0.5u l=140u
xrl4 rl3 rl4 vss rhigh w=0.5u l=140u
xrl5 rl4 rl5 vss rhigh w=0.5u l=140u
xrl6 rl5 rl6 vss rhigh w=0.5u l=140u
xrl7 rl6 rl7 vss rhigh w=0.5u l=140u
xrl8 rl7 rl8 vss rhigh w=0.5u l=140u
xrl9 rl8 rl9 vss rhigh w=0.5u l=140u
xrl10 rl9 vss vss rhigh w=0.5u l=140u

* speed-up capacitors across the halves
* Without them the divider lags a 1 us fall of vdda, and rst_n rose to vddc for about 0.1 us at
* typical as the output stage lost its vdda drive before hold turned on.
xcht1 vdda sense cap_cmim w=5u l=5u
xcht2 vdda sense cap_cmim w=5u l=5u
xcht3 vdda sense cap_cmim w=5u l=5u
xcht4 vdda sense cap_cmim w=5u l=5u
xchb1 sense vss cap_cmim w=5u l=5u
xchb2 sense vss cap_cmim w=5u l=5u
xchb3 sense vss cap_cmim w=5u l=5u
xchb4 sense vss cap_cmim w=5u l=5u

* hold detector in the core domain
* With vdda up, sense sits above vddc, so the PMOS is off and the inverter draws nothing from
* vddc. Once vdda falls below about 1.1 V (vddc at 1.2 V), hold rises to vddc.
xmh1 hold sense vddc vddc sg13_hv_pmos w=2u l=0.45u ng=1
xmh2 hold sense vss vss sg13_hv_nmos w=0.5u l=2u ng=1

* hold rst_n low without vdda
* The series PMOS opens the pull-up, because the output PMOS gate follows vdda to 0 V.
xmp4 pullup hold vddc vddc sg13_hv_pmos w=6u l=0.45u ng=2
xmn4 rst_n hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* wire to the core domain, about 100 um of Metal2
xcw rst_n vss cparasitic c=10f
.ends outbuf
