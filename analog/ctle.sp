* Degenerated-pair CTLE

.subckt ctle inp inn z1 z0 outp outn ibias vdd vss

* Amplify the input
Nin_p outn inp source_p vss nmos_lvt nfin=320  $ 1.6 uA a fin, low vgs keeps the tails saturated at slow
Nin_n outp inn source_n vss nmos_lvt nfin=320  $ matches Nin_p
Ntail_p source_p ibias vss vss nmos_lvt nfin=56  $ 560 uA for gm, the load drop still reaches the fast corner
Ntail_n source_n ibias vss vss nmos_lvt nfin=56  $ matches Ntail_p

* Degenerate the sources
Rdegen source_p source_n {2.8k*rscale}  $ dc gain near 0.5 and a 13 to 14 dB peak
Cbase source_p source_n {31.6f*cscale}  $ zero near 3 GHz with both bits low

* Add capacitance for z0
Cz0_p source_p z0_p {30.5f*cscale}  $ 15 fF in series with Cz0_n moves the zero to 1.9 GHz
Cz0_n z0_n source_n {30.5f*cscale}  $ matches Cz0_p
Nz0 z0_p z0 z0_n vss nmos_lvt nfin=8  $ on resistance far below the 5 kohm of 15 fF at 2 GHz
Rz0_p z0_p source_p {100k*rscale}  $ holds the switch at the source level when off
Rz0_n z0_n source_n {100k*rscale}  $ matches Rz0_p

* Add capacitance for z1
Cz1_p source_p z1_p {61f*cscale}  $ 30 fF in series with Cz1_n, twice the z0 step
Cz1_n z1_n source_n {61f*cscale}  $ matches Cz1_p
Nz1 z1_p z1 z1_n vss nmos_lvt nfin=16  $ twice Nz0 for the same time constant
Rz1_p z1_p source_p {100k*rscale}  $ holds the switch at the source level when off
Rz1_n z1_n source_n {100k*rscale}  $ matches Rz1_p

* Load the pair
* The loads spread 20 % with the corner while the tails hold their current, so the pair
* takes part of its load current from pmos sources set by a common-mode loop.
Rload_p vdd outp {650*rscale}  $ load pole near 38 GHz into the la input
Rload_n vdd outn {650*rscale}  $ matches Rload_p
Ninject_p outp control vdd vdd pmos_lvt nfin=40  $ up to 320 uA so the slow corner keeps its common mode
Ninject_n outn control vdd vdd pmos_lvt nfin=40  $ matches Ninject_p

* Sense the output common mode
Rsense_p outp sense {10k*rscale}  $ 15 times the load, little gain loss
Rsense_n outn sense {10k*rscale}  $ matches Rsense_p
Rref_top vdd reference {20k*rscale}  $ reference at 5/7 of vdd, 0.5 V at typical
Rref_bottom reference vss {50k*rscale}  $ 10 uA divider

* Compare with the reference
Nerror_sense mirror sense error_tail vss nmos_lvt nfin=2  $ 10 uA each side
Nerror_reference control reference error_tail vss nmos_lvt nfin=2  $ matches Nerror_sense
Nerror_tail error_tail ibias vss vss nmos_lvt nfin=2  $ 20 uA
Nerror_diode mirror mirror vdd vdd pmos_lvt nfin=2  $ mirror load
Nerror_mirror control mirror vdd vdd pmos_lvt nfin=2  $ matches Nerror_diode
Ccomp control vdd {50f*cscale}  $ dominant pole, the common mode settles in 1 ns without ringing

* Load local nets
Cw_source_p source_p vss {cwire}
Cw_source_n source_n vss {cwire}
Cw_z0_p z0_p vss {cwire}
Cw_z0_n z0_n vss {cwire}
Cw_z1_p z1_p vss {cwire}
Cw_z1_n z1_n vss {cwire}
Cw_control control vss {cwire}
Cw_sense sense vss {cwire}
Cw_reference reference vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_error_tail error_tail vss {cwire}

.ends ctle
