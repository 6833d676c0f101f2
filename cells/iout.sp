* Output transistor

.subckt iout vdda vss vzt iref

* Long channel for matching and output resistance, about 5 uA at the zero-TC gate voltage
xmo iref vzt vss vss sg13_hv_nmos w=2u l=5u ng=1

.ends iout
