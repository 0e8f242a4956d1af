* Shunt-feedback inverter TIA

.subckt tia in out vdd vss size=1

* Amplify at the trip point
Npulldown out in vss vss nmos_lvt nfin={256*size}  $ 32 mS with the pmos for a loop gain near 8 into 330 fF
Npullup out in vdd vdd pmos_lvt nfin={256*size}  $ equal fins put the trip point near 0.34 V

* Close the loop
Rfeedback in out {400*rscale/size}  $ 357 ohm at typical and 415 ohm at slow

* Shape the loop response
Cshape out vss {20f*size*cscale}  $ places the output pole for a flat closed-loop response

.ends tia
