* Bias-good and reset request
.subckt ready vdda vss iok low vref rst_req

* iok input and its copies
* The diode is four units so the 1:8 copies stay ratioed to whole widths.
xmi0a iok iok vss vss sg13_hv_nmos w=2u l=4u ng=1
xmi0b iok iok vss vss sg13_hv_nmos w=2u l=4u ng=1
xmi0c iok iok vss vss sg13_hv_nmos w=2u l=4u ng=1
xmi0d iok iok vss vss sg13_hv_nmos w=2u l=4u ng=1
xmi1 sense iok vss vss sg13_hv_nmos w=1u l=4u ng=1
xmi2 pbias iok vss vss sg13_hv_nmos w=1u l=4u ng=1

* wire from the bias mirrors, about 100 um of Metal2
xcw1 iok vss cparasitic c=10f

* bias current check against 12 rhigh units
* An eighth of iok must pull sense one PMOS threshold below vdda through the resistor. This
* makes the check independent of vdda, and the PMOS threshold's fall when hot partly cancels
* the rhigh temperature coefficient (iok is judged good above 0.40 to 0.68 of 2 uA).
xrs1 vdda rs1 vss rhigh w=0.5u l=140u
xrs2 rs1 rs2 vss rhigh w=0.5u l=140u
xrs3 rs2 rs3 vss rhigh w=0.5u l=140u
xrs4 rs3 rs4 vss rhigh w=0.5u l=140u
xrs5 rs4 rs5 vss rhigh w=0.5u l=140u
xrs6 rs5 rs6 vss rhigh w=0.5u l=140u
xrs7 rs6 rs7 vss rhigh w=0.5u l=140u
xrs8 rs7 rs8 vss rhigh w=0.5u l=140u
xrs9 rs8 rs9 vss rhigh w=0.5u l=140u
xrs10 rs9 rs10 vss rhigh w=0.5u l=140u
xrs11 rs10 rs11 vss rhigh w=0.5u l=140u
xrs12 rs11 sense vss rhigh w=0.5u l=140u
xmp1 currentb sense vdda vdda sg13_hv_pmos w=2u l=2u ng=1

* pull currentb low with no bias
xrp1 currentb rp1 vss rhigh w=0.5u l=140u
xrp2 rp1 rp2 vss rhigh w=0.5u l=140u
xrp3 rp2 rp3 vss rhigh w=0.5u l=140u
xrp4 rp3 rp4 vss rhigh w=0.5u l=140u
xrp5 rp4 rp5 vss rhigh w=0.5u l=140u
xrp6 rp5 rp6 vss rhigh w=0.5u l=140u
xrp7 rp6 rp7 vss rhigh w=0.5u l=140u
xrp8 rp7 rp8 vss rhigh w=0.5u l=140u
xrp9 rp8 rp9 vss rhigh w=0.5u l=140u
xrp10 rp9 rp10 vss rhigh w=0.5u l=140u
xrp11 rp10 rp11 vss rhigh w=0.5u l=140u
xrp12 rp11 rp12 vss rhigh w=0.5u l=140u
xrp13 rp12 rp13 vss rhigh w=0.5u l=140u
xrp14 rp13 rp14 vss rhigh w=0.5u l=140u
xrp15 rp14 rp15 vss rhigh w=0.5u l=140u
xrp16 rp15 rp16 vss rhigh w=0.5u l=140u
xrp17 rp16 rp17 vss rhigh w=0.5u l=140u
xrp18 rp17 rp18 vss rhigh w=0.5u l=140u
xrp19 rp18 rp19 vss rhigh w=0.5u l=140u
xrp20 rp19 rp20 vss rhigh w=0.5u l=140u
xrp21 rp20 rp21 vss rhigh w=0.5u l=140u
xrp22 rp21 rp22 vss rhigh w=0.5u l=140u
xrp23 rp22 rp23 vss rhigh w=0.5u l=140u
xrp24 rp23 vss vss rhigh w=0.5u l=140u

* invert the check
xmp21 currentbad currentb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmn21 currentbad currentb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* PMOS bias from an eighth of iok
xmp2 pbias pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1

* always-on rail divider, 12 of 43 units to ground
* The detector trips where the divider meets vref, at vref x 43/12, so the level follows the
* untrimmed vref (0.708 V at fast_hot, 0.802 V at slow_cold) and must stay inside 2.5 to 2.95 V.
xrd1 vdda rd1 vss rhigh w=0.5u l=40u
xrd2 rd1 rd2 vss rhigh w=0.5u l=40u
xrd3 rd2 rd3 vss rhigh w=0.5u l=40u
xrd4 rd3 rd4 vss rhigh w=0.5u l=40u
xrd5 rd4 rd5 vss rhigh w=0.5u l=40u
xrd6 rd5 rd6 vss rhigh w=0.5u l=40u
xrd7 rd6 rd7 vss rhigh w=0.5u l=40u
xrd8 rd7 rd8 vss rhigh w=0.5u l=40u
xrd9 rd8 rd9 vss rhigh w=0.5u l=40u
xrd10 rd9 rd10 vss rhigh w=0.5u l=40u
xrd11 rd10 rd11 vss rhigh w=0.5u l=40u
xrd12 rd11 rd12 vss rhigh w=0.5u l=40u
xrd13 rd12 rd13 vss rhigh w=0.5u l=40u
xrd14 rd13 rd14 vss rhigh w=0.5u l=40u
xrd15 rd14 rd15 vss rhigh w=0.5u l=40u
xrd16 rd15 rd16 vss rhigh w=0.5u l=40u
xrd17 rd16 rd17 vss rhigh w=0.5u l=40u
xrd18 rd17 rd18 vss rhigh w=0.5u l=40u
xrd19 rd18 rd19 vss rhigh w=0.5u l=40u
xrd20 rd19 rd20 vss rhigh w=0.5u l=40u
xrd21 rd20 rd21 vss rhigh w=0.5u l=40u
xrd22 rd21 rd22 vss rhigh w=0.5u l=40u
xrd23 rd22 rd23 vss rhigh w=0.5u l=40u
xrd24 rd23 rd24 vss rhigh w=0.5u l=40u
xrd25 rd24 rd25 vss rhigh w=0.5u l=40u
xrd26 rd25 rd26 vss rhigh w=0.5u l=40u
xrd27 rd26 rd27 vss rhigh w=0.5u l=40u
xrd28 rd27 rd28 vss rhigh w=0.5u l=40u
xrd29 rd28 rd29 vss rhigh w=0.5u l=40u
xrd30 rd29 rd30 vss rhigh w=0.5u l=40u
xrd31 rd30 tap vss rhigh w=0.5u l=40u
xrg1 tap rg1 vss rhigh w=0.5u l=40u
xrg2 rg1 rg2 vss rhigh w=0.5u l=40u
xrg3 rg2 rg3 vss rhigh w=0.5u l=40u
xrg4 rg3 rg4 vss rhigh w=0.5u l=40u
xrg5 rg4 rg5 vss rhigh w=0.5u l=40u
xrg6 rg5 rg6 vss rhigh w=0.5u l=40u
xrg7 rg6 rg7 vss rhigh w=0.5u l=40u
xrg8 rg7 rg8 vss rhigh w=0.5u l=40u
xrg9 rg8 rg9 vss rhigh w=0.5u l=40u
xrg10 rg9 rg10 vss rhigh w=0.5u l=40u
xrg11 rg10 rg11 vss rhigh w=0.5u l=40u
xrg12 rg11 vss vss rhigh w=0.5u l=40u

* speed-up capacitors, tilted toward vdda
* Matched capacitors would be about 6.6 units over 17, but the rhigh units and the pair gate load
* the tap, and the detector needs about 90 ns on a 10 us fall. Ten units on top make the tap lead
* a falling rail by about as much, so reset asserts near the DC level. A slow ramp sees no lead.
xct1 vdda tap cap_cmim w=5u l=5u
xct2 vdda tap cap_cmim w=5u l=5u
xct3 vdda tap cap_cmim w=5u l=5u
xct4 vdda tap cap_cmim w=5u l=5u
xct5 vdda tap cap_cmim w=5u l=5u
xct6 vdda tap cap_cmim w=5u l=5u
xct7 vdda tap cap_cmim w=5u l=5u
xct8 vdda tap cap_cmim w=5u l=5u
xct9 vdda tap cap_cmim w=5u l=5u
xct10 vdda tap cap_cmim w=5u l=5u
xcb1 tap vss cap_cmim w=5u l=5u
xcb2 tap vss cap_cmim w=5u l=5u
xcb3 tap vss cap_cmim w=5u l=5u
xcb4 tap vss cap_cmim w=5u l=5u
xcb5 tap vss cap_cmim w=5u l=5u
xcb6 tap vss cap_cmim w=5u l=5u
xcb7 tap vss cap_cmim w=5u l=5u
xcb8 tap vss cap_cmim w=5u l=5u
xcb9 tap vss cap_cmim w=5u l=5u
xcb10 tap vss cap_cmim w=5u l=5u
xcb11 tap vss cap_cmim w=5u l=5u
xcb12 tap vss cap_cmim w=5u l=5u
xcb13 tap vss cap_cmim w=5u l=5u
xcb14 tap vss cap_cmim w=5u l=5u
xcb15 tap vss cap_cmim w=5u l=5u
xcb16 tap vss cap_cmim w=5u l=5u
xcb17 tap vss cap_cmim w=5u l=5u

* always-on rail detector
* The pair bulk is tied to its sources to keep about 0.3 V more headroom near 2.5 V. Eight copies
* of the eighth of iok speed the detector up for falls of vdda.
xmp3a tail pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xmp3b tail pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xmp3c tail pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xmp3d tail pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xmp3e tail pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xmp3f tail pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xmp3g tail pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xmp3h tail pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xmp4 left tap tail tail sg13_hv_pmos w=8u l=1u ng=1
xmp5 railok vref tail tail sg13_hv_pmos w=8u l=1u ng=1
xmn4 left left vss vss sg13_hv_nmos w=1u l=4u ng=1
xmn5 railok left vss vss sg13_hv_nmos w=1u l=4u ng=1

* hold the detector in its failed state while the bias is short
xmn6 railok currentbad vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* gain stage to full swing
* The pair output only reaches the tail node, about 1.6 V, so it cannot drive logic directly.
* The NMOS matches the mirror's W/L and the load carries about the mirror current, to keep
* the systematic offset small.
xmn18 railbad railok vss vss sg13_hv_nmos w=0.5u l=2u ng=1
xmp18a railbad pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xmp18b railbad pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xmp18c railbad pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xmp18d railbad pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1

* hold railbad high with no bias
xmp19 railbad currentb vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1

* invert to railgood
xmp20 railgood railbad vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmn20 railgood railbad vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* wire from the reference, about 50 um of Metal2
xcw2 vref vss cparasitic c=5f

* enable is bias good and rail good
xmp8 enableb currentb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmp9 enableb railgood vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmn8 enableb currentb nand vss sg13_hv_nmos w=1u l=0.45u ng=1
xmn9 nand railgood vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* settling delay, about 5 us
* About 60 nA (iok/32) charges the MIM capacitor once enable is high, and enableb
* discharges it within nanoseconds when the bias or the rail fails.
xmp11 charge pbias vdda vdda sg13_hv_pmos w=1u l=8u ng=1
xmp12 delay enableb charge vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmn12 delay enableb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xcd delay vss cap_cmim w=12u l=12u

* ok after the delay
* Long channels limit the crowbar current while the capacitor ramps through the threshold.
xmp13 delayb delay vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1
xmn13 delayb delay vss vss sg13_hv_nmos w=0.5u l=4u ng=1
xmp14 ok delayb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmn14 ok delayb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* low from the comparator
xmp15 lowb low vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xmn15 lowb low vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* wire from the comparator, about 50 um of Metal2
xcw3 low vss cparasitic c=5f

* keeper to vdda
* The rhigh keeper holds rst_req at vdda when no gate is driven, even below the MOS thresholds.
xrk1 vdda rk1 vss rhigh w=0.5u l=140u
xrk2 rk1 rk2 vss rhigh w=0.5u l=140u
xrk3 rk2 rk3 vss rhigh w=0.5u l=140u
xrk4 rk3 rk4 vss rhigh w=0.5u l=140u
xrk5 rk4 rk5 vss rhigh w=0.5u l=140u
xrk6 rk5 rk6 vss rhigh w=0.5u l=140u
xrk7 rk6 rk7 vss rhigh w=0.5u l=140u
xrk8 rk7 rk8 vss rhigh w=0.5u l=140u
xrk9 rk8 rk9 vss rhigh w=0.5u l=140u
xrk10 rk9 rk10 vss rhigh w=0.5u l=140u
xrk11 rk10 rk11 vss rhigh w=0.5u l=140u
xrk12 rk11 rk12 vss rhigh w=0.5u l=140u
xrk13 rk12 rk13 vss rhigh w=0.5u l=140u
xrk14 rk13 rk14 vss rhigh w=0.5u l=140u
xrk15 rk14 rk15 vss rhigh w=0.5u l=140u
xrk16 rk15 rk16 vss rhigh w=0.5u l=140u
xrk17 rk16 rk17 vss rhigh w=0.5u l=140u
xrk18 rk17 rk18 vss rhigh w=0.5u l=140u
xrk19 rk18 rk19 vss rhigh w=0.5u l=140u
xrk20 rk19 rk20 vss rhigh w=0.5u l=140u
xrk21 rk20 rk21 vss rhigh w=0.5u l=140u
xrk22 rk21 rk22 vss rhigh w=0.5u l=140u
xrk23 rk22 rk23 vss rhigh w=0.5u l=140u
xrk24 rk23 rst_req vss rhigh w=0.5u l=140u

* Couple rst_req to vdda so it follows fast rail edges that the keeper's RC would lag.
xcr vdda rst_req cap_cmim w=7u l=7u

* reset request, a NAND of ok and lowb
xmp16 rst_req ok vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xmp17 rst_req lowb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xmn16 rst_req ok stack vss sg13_hv_nmos w=2u l=0.45u ng=1
xmn17 stack lowb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
.ends ready
