* Behavioural CTLE

.subckt ctle inp inn z1 z0 outp outn ibias vdd vss

* Peak with a lead-lag divider
Bdifference difference vss V=V(inp,inn)
Rseries difference peak 775
Cseries difference peak 102.7f  $ zero at 2 GHz
Rshunt peak vss 225  $ DC gain 0.45 after the output gain of 2

* Drive the outputs with one pole
Bp p_drive vss V=0.5+V(peak)
Bn n_drive vss V=0.5-V(peak)
Rp p_drive outp 100
Cp outp vss 53f  $ 30 GHz
Rn n_drive outn 100
Cn outn vss 53f  $ 30 GHz

.ends ctle
