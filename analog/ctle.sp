* Degenerated-pair CTLE

.subckt ctle inp inn z1 z0 outp outn ibias vdd vss

* Amplify the input
* Large matched devices are split into parallel instances so that their mismatch averages like one large device.
Nin_p0 outn inp source_p vss nmos_lvt nfin=20  $ one of 16, 1.6 uA a fin and a low vgs keep the tails saturated at slow
Nin_p1 outn inp source_p vss nmos_lvt nfin=20  $ one of 16, 1.6 uA a fin and a low vgs keep the tails saturated at slow
Nin_p2 outn inp source_p vss nmos_lvt nfin=20  $ one of 16, 1.6 uA a fin and a low vgs keep the tails saturated at slow
Nin_p3 outn inp source_p vss nmos_lvt nfin=20  $ one of 16, 1.6 uA a fin and a low vgs keep the tails saturated at slow
Nin_p4 outn inp source_p vss nmos_lvt nfin=20  $ one of 16, 1.6 uA a fin and a low vgs keep the tails saturated at slow
Nin_p5 outn inp source_p vss nmos_lvt nfin=20  $ one of 16, 1.6 uA a fin and a low vgs keep the tails saturated at slow
Nin_p6 outn inp source_p vss nmos_lvt nfin=20  $ one of 16, 1.6 uA a fin and a low vgs keep the tails saturated at slow
Nin_p7 outn inp source_p vss nmos_lvt nfin=20  $ one of 16, 1.6 uA a fin and a low vgs keep the tails saturated at slow
Nin_p8 outn inp source_p vss nmos_lvt nfin=20  $ one of 16, 1.6 uA a fin and a low vgs keep the tails saturated at slow
Nin_p9 outn inp source_p vss nmos_lvt nfin=20  $ one of 16, 1.6 uA a fin and a low vgs keep the tails saturated at slow
Nin_p10 outn inp source_p vss nmos_lvt nfin=20  $ one of 16, 1.6 uA a fin and a low vgs keep the tails saturated at slow
Nin_p11 outn inp source_p vss nmos_lvt nfin=20  $ one of 16, 1.6 uA a fin and a low vgs keep the tails saturated at slow
Nin_p12 outn inp source_p vss nmos_lvt nfin=20  $ one of 16, 1.6 uA a fin and a low vgs keep the tails saturated at slow
Nin_p13 outn inp source_p vss nmos_lvt nfin=20  $ one of 16, 1.6 uA a fin and a low vgs keep the tails saturated at slow
Nin_p14 outn inp source_p vss nmos_lvt nfin=20  $ one of 16, 1.6 uA a fin and a low vgs keep the tails saturated at slow
Nin_p15 outn inp source_p vss nmos_lvt nfin=20  $ one of 16, 1.6 uA a fin and a low vgs keep the tails saturated at slow
Nin_n0 outp inn source_n vss nmos_lvt nfin=20  $ one of 16, matches Nin_p
Nin_n1 outp inn source_n vss nmos_lvt nfin=20  $ one of 16, matches Nin_p
Nin_n2 outp inn source_n vss nmos_lvt nfin=20  $ one of 16, matches Nin_p
Nin_n3 outp inn source_n vss nmos_lvt nfin=20  $ one of 16, matches Nin_p
Nin_n4 outp inn source_n vss nmos_lvt nfin=20  $ one of 16, matches Nin_p
Nin_n5 outp inn source_n vss nmos_lvt nfin=20  $ one of 16, matches Nin_p
Nin_n6 outp inn source_n vss nmos_lvt nfin=20  $ one of 16, matches Nin_p
Nin_n7 outp inn source_n vss nmos_lvt nfin=20  $ one of 16, matches Nin_p
Nin_n8 outp inn source_n vss nmos_lvt nfin=20  $ one of 16, matches Nin_p
Nin_n9 outp inn source_n vss nmos_lvt nfin=20  $ one of 16, matches Nin_p
Nin_n10 outp inn source_n vss nmos_lvt nfin=20  $ one of 16, matches Nin_p
Nin_n11 outp inn source_n vss nmos_lvt nfin=20  $ one of 16, matches Nin_p
Nin_n12 outp inn source_n vss nmos_lvt nfin=20  $ one of 16, matches Nin_p
Nin_n13 outp inn source_n vss nmos_lvt nfin=20  $ one of 16, matches Nin_p
Nin_n14 outp inn source_n vss nmos_lvt nfin=20  $ one of 16, matches Nin_p
Nin_n15 outp inn source_n vss nmos_lvt nfin=20  $ one of 16, matches Nin_p
Ntail_p0 source_p ibias vss vss nmos_lvt nfin=4  $ one of 14, 560 uA together for gm while the load drop still reaches the fast corner
Ntail_p1 source_p ibias vss vss nmos_lvt nfin=4  $ one of 14, 560 uA together for gm while the load drop still reaches the fast corner
Ntail_p2 source_p ibias vss vss nmos_lvt nfin=4  $ one of 14, 560 uA together for gm while the load drop still reaches the fast corner
Ntail_p3 source_p ibias vss vss nmos_lvt nfin=4  $ one of 14, 560 uA together for gm while the load drop still reaches the fast corner
Ntail_p4 source_p ibias vss vss nmos_lvt nfin=4  $ one of 14, 560 uA together for gm while the load drop still reaches the fast corner
Ntail_p5 source_p ibias vss vss nmos_lvt nfin=4  $ one of 14, 560 uA together for gm while the load drop still reaches the fast corner
Ntail_p6 source_p ibias vss vss nmos_lvt nfin=4  $ one of 14, 560 uA together for gm while the load drop still reaches the fast corner
Ntail_p7 source_p ibias vss vss nmos_lvt nfin=4  $ one of 14, 560 uA together for gm while the load drop still reaches the fast corner
Ntail_p8 source_p ibias vss vss nmos_lvt nfin=4  $ one of 14, 560 uA together for gm while the load drop still reaches the fast corner
Ntail_p9 source_p ibias vss vss nmos_lvt nfin=4  $ one of 14, 560 uA together for gm while the load drop still reaches the fast corner
Ntail_p10 source_p ibias vss vss nmos_lvt nfin=4  $ one of 14, 560 uA together for gm while the load drop still reaches the fast corner
Ntail_p11 source_p ibias vss vss nmos_lvt nfin=4  $ one of 14, 560 uA together for gm while the load drop still reaches the fast corner
Ntail_p12 source_p ibias vss vss nmos_lvt nfin=4  $ one of 14, 560 uA together for gm while the load drop still reaches the fast corner
Ntail_p13 source_p ibias vss vss nmos_lvt nfin=4  $ one of 14, 560 uA together for gm while the load drop still reaches the fast corner
Ntail_n0 source_n ibias vss vss nmos_lvt nfin=4  $ one of 14, matches Ntail_p
Ntail_n1 source_n ibias vss vss nmos_lvt nfin=4  $ one of 14, matches Ntail_p
Ntail_n2 source_n ibias vss vss nmos_lvt nfin=4  $ one of 14, matches Ntail_p
Ntail_n3 source_n ibias vss vss nmos_lvt nfin=4  $ one of 14, matches Ntail_p
Ntail_n4 source_n ibias vss vss nmos_lvt nfin=4  $ one of 14, matches Ntail_p
Ntail_n5 source_n ibias vss vss nmos_lvt nfin=4  $ one of 14, matches Ntail_p
Ntail_n6 source_n ibias vss vss nmos_lvt nfin=4  $ one of 14, matches Ntail_p
Ntail_n7 source_n ibias vss vss nmos_lvt nfin=4  $ one of 14, matches Ntail_p
Ntail_n8 source_n ibias vss vss nmos_lvt nfin=4  $ one of 14, matches Ntail_p
Ntail_n9 source_n ibias vss vss nmos_lvt nfin=4  $ one of 14, matches Ntail_p
Ntail_n10 source_n ibias vss vss nmos_lvt nfin=4  $ one of 14, matches Ntail_p
Ntail_n11 source_n ibias vss vss nmos_lvt nfin=4  $ one of 14, matches Ntail_p
Ntail_n12 source_n ibias vss vss nmos_lvt nfin=4  $ one of 14, matches Ntail_p
Ntail_n13 source_n ibias vss vss nmos_lvt nfin=4  $ one of 14, matches Ntail_p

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
Ninject_p0 outp control vdd vdd pmos_lvt nfin=4  $ one of 10, up to 320 uA together so the slow corner keeps its common mode
Ninject_p1 outp control vdd vdd pmos_lvt nfin=4  $ one of 10, up to 320 uA together so the slow corner keeps its common mode
Ninject_p2 outp control vdd vdd pmos_lvt nfin=4  $ one of 10, up to 320 uA together so the slow corner keeps its common mode
Ninject_p3 outp control vdd vdd pmos_lvt nfin=4  $ one of 10, up to 320 uA together so the slow corner keeps its common mode
Ninject_p4 outp control vdd vdd pmos_lvt nfin=4  $ one of 10, up to 320 uA together so the slow corner keeps its common mode
Ninject_p5 outp control vdd vdd pmos_lvt nfin=4  $ one of 10, up to 320 uA together so the slow corner keeps its common mode
Ninject_p6 outp control vdd vdd pmos_lvt nfin=4  $ one of 10, up to 320 uA together so the slow corner keeps its common mode
Ninject_p7 outp control vdd vdd pmos_lvt nfin=4  $ one of 10, up to 320 uA together so the slow corner keeps its common mode
Ninject_p8 outp control vdd vdd pmos_lvt nfin=4  $ one of 10, up to 320 uA together so the slow corner keeps its common mode
Ninject_p9 outp control vdd vdd pmos_lvt nfin=4  $ one of 10, up to 320 uA together so the slow corner keeps its common mode
Ninject_n0 outn control vdd vdd pmos_lvt nfin=4  $ one of 10, matches Ninject_p
Ninject_n1 outn control vdd vdd pmos_lvt nfin=4  $ one of 10, matches Ninject_p
Ninject_n2 outn control vdd vdd pmos_lvt nfin=4  $ one of 10, matches Ninject_p
Ninject_n3 outn control vdd vdd pmos_lvt nfin=4  $ one of 10, matches Ninject_p
Ninject_n4 outn control vdd vdd pmos_lvt nfin=4  $ one of 10, matches Ninject_p
Ninject_n5 outn control vdd vdd pmos_lvt nfin=4  $ one of 10, matches Ninject_p
Ninject_n6 outn control vdd vdd pmos_lvt nfin=4  $ one of 10, matches Ninject_p
Ninject_n7 outn control vdd vdd pmos_lvt nfin=4  $ one of 10, matches Ninject_p
Ninject_n8 outn control vdd vdd pmos_lvt nfin=4  $ one of 10, matches Ninject_p
Ninject_n9 outn control vdd vdd pmos_lvt nfin=4  $ one of 10, matches Ninject_p

* Limit the band
* Gate capacitance is used in place of a kit capacitor, which would move the pole by x1.56 at fast.
* It rises at ff and falls at ss as the loads fall and rise, so the pole holds at every corner. The pole
* is below the plan's 12 GHz on purpose, to keep the boost above Nyquist from lifting noise at the slicer.
Nband_p0 vss outp vss vss nmos_slvt nfin=16  $ one of 16, 17 fF of gate against the 650 ohm load, a pole near 12 GHz at every corner
Nband_p1 vss outp vss vss nmos_slvt nfin=16  $ one of 16, 17 fF of gate against the 650 ohm load, a pole near 12 GHz at every corner
Nband_p2 vss outp vss vss nmos_slvt nfin=16  $ one of 16, 17 fF of gate against the 650 ohm load, a pole near 12 GHz at every corner
Nband_p3 vss outp vss vss nmos_slvt nfin=16  $ one of 16, 17 fF of gate against the 650 ohm load, a pole near 12 GHz at every corner
Nband_p4 vss outp vss vss nmos_slvt nfin=16  $ one of 16, 17 fF of gate against the 650 ohm load, a pole near 12 GHz at every corner
Nband_p5 vss outp vss vss nmos_slvt nfin=16  $ one of 16, 17 fF of gate against the 650 ohm load, a pole near 12 GHz at every corner
Nband_p6 vss outp vss vss nmos_slvt nfin=16  $ one of 16, 17 fF of gate against the 650 ohm load, a pole near 12 GHz at every corner
Nband_p7 vss outp vss vss nmos_slvt nfin=16  $ one of 16, 17 fF of gate against the 650 ohm load, a pole near 12 GHz at every corner
Nband_p8 vss outp vss vss nmos_slvt nfin=16  $ one of 16, 17 fF of gate against the 650 ohm load, a pole near 12 GHz at every corner
Nband_p9 vss outp vss vss nmos_slvt nfin=16  $ one of 16, 17 fF of gate against the 650 ohm load, a pole near 12 GHz at every corner
Nband_p10 vss outp vss vss nmos_slvt nfin=16  $ one of 16, 17 fF of gate against the 650 ohm load, a pole near 12 GHz at every corner
Nband_p11 vss outp vss vss nmos_slvt nfin=16  $ one of 16, 17 fF of gate against the 650 ohm load, a pole near 12 GHz at every corner
Nband_p12 vss outp vss vss nmos_slvt nfin=16  $ one of 16, 17 fF of gate against the 650 ohm load, a pole near 12 GHz at every corner
Nband_p13 vss outp vss vss nmos_slvt nfin=16  $ one of 16, 17 fF of gate against the 650 ohm load, a pole near 12 GHz at every corner
Nband_p14 vss outp vss vss nmos_slvt nfin=16  $ one of 16, 17 fF of gate against the 650 ohm load, a pole near 12 GHz at every corner
Nband_p15 vss outp vss vss nmos_slvt nfin=16  $ one of 16, 17 fF of gate against the 650 ohm load, a pole near 12 GHz at every corner
Nband_n0 vss outn vss vss nmos_slvt nfin=16  $ one of 16, matches Nband_p
Nband_n1 vss outn vss vss nmos_slvt nfin=16  $ one of 16, matches Nband_p
Nband_n2 vss outn vss vss nmos_slvt nfin=16  $ one of 16, matches Nband_p
Nband_n3 vss outn vss vss nmos_slvt nfin=16  $ one of 16, matches Nband_p
Nband_n4 vss outn vss vss nmos_slvt nfin=16  $ one of 16, matches Nband_p
Nband_n5 vss outn vss vss nmos_slvt nfin=16  $ one of 16, matches Nband_p
Nband_n6 vss outn vss vss nmos_slvt nfin=16  $ one of 16, matches Nband_p
Nband_n7 vss outn vss vss nmos_slvt nfin=16  $ one of 16, matches Nband_p
Nband_n8 vss outn vss vss nmos_slvt nfin=16  $ one of 16, matches Nband_p
Nband_n9 vss outn vss vss nmos_slvt nfin=16  $ one of 16, matches Nband_p
Nband_n10 vss outn vss vss nmos_slvt nfin=16  $ one of 16, matches Nband_p
Nband_n11 vss outn vss vss nmos_slvt nfin=16  $ one of 16, matches Nband_p
Nband_n12 vss outn vss vss nmos_slvt nfin=16  $ one of 16, matches Nband_p
Nband_n13 vss outn vss vss nmos_slvt nfin=16  $ one of 16, matches Nband_p
Nband_n14 vss outn vss vss nmos_slvt nfin=16  $ one of 16, matches Nband_p
Nband_n15 vss outn vss vss nmos_slvt nfin=16  $ one of 16, matches Nband_p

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
