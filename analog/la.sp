* Two-stage CML limiting amplifier

.subckt la inp inn zero outp outn ibias vdd vss

* Invert zero
Ninvert_up zero_b zero vdd vdd pmos_lvt nfin=2  $ drives only switch gates
Ninvert_down zero_b zero vss vss nmos_lvt nfin=2  $ drives only switch gates

* Amplify in the first stage
* Large matched devices are split into parallel instances so that their mismatch averages like one large device.
* The loads spread 20 % with the corner while the tails hold their current, so each stage
* takes part of its load current from pmos sources set by a common-mode loop.
Nfirst_p0 middle_n inp first_tail vss nmos_lvt nfin=4  $ one of 16, 4.5 mS together at 5 uA a fin
Nfirst_p1 middle_n inp first_tail vss nmos_lvt nfin=4  $ one of 16, 4.5 mS together at 5 uA a fin
Nfirst_p2 middle_n inp first_tail vss nmos_lvt nfin=4  $ one of 16, 4.5 mS together at 5 uA a fin
Nfirst_p3 middle_n inp first_tail vss nmos_lvt nfin=4  $ one of 16, 4.5 mS together at 5 uA a fin
Nfirst_p4 middle_n inp first_tail vss nmos_lvt nfin=4  $ one of 16, 4.5 mS together at 5 uA a fin
Nfirst_p5 middle_n inp first_tail vss nmos_lvt nfin=4  $ one of 16, 4.5 mS together at 5 uA a fin
Nfirst_p6 middle_n inp first_tail vss nmos_lvt nfin=4  $ one of 16, 4.5 mS together at 5 uA a fin
Nfirst_p7 middle_n inp first_tail vss nmos_lvt nfin=4  $ one of 16, 4.5 mS together at 5 uA a fin
Nfirst_p8 middle_n inp first_tail vss nmos_lvt nfin=4  $ one of 16, 4.5 mS together at 5 uA a fin
Nfirst_p9 middle_n inp first_tail vss nmos_lvt nfin=4  $ one of 16, 4.5 mS together at 5 uA a fin
Nfirst_p10 middle_n inp first_tail vss nmos_lvt nfin=4  $ one of 16, 4.5 mS together at 5 uA a fin
Nfirst_p11 middle_n inp first_tail vss nmos_lvt nfin=4  $ one of 16, 4.5 mS together at 5 uA a fin
Nfirst_p12 middle_n inp first_tail vss nmos_lvt nfin=4  $ one of 16, 4.5 mS together at 5 uA a fin
Nfirst_p13 middle_n inp first_tail vss nmos_lvt nfin=4  $ one of 16, 4.5 mS together at 5 uA a fin
Nfirst_p14 middle_n inp first_tail vss nmos_lvt nfin=4  $ one of 16, 4.5 mS together at 5 uA a fin
Nfirst_p15 middle_n inp first_tail vss nmos_lvt nfin=4  $ one of 16, 4.5 mS together at 5 uA a fin
Nfirst_n0 middle_p inn first_tail vss nmos_lvt nfin=4  $ one of 16, matches Nfirst_p
Nfirst_n1 middle_p inn first_tail vss nmos_lvt nfin=4  $ one of 16, matches Nfirst_p
Nfirst_n2 middle_p inn first_tail vss nmos_lvt nfin=4  $ one of 16, matches Nfirst_p
Nfirst_n3 middle_p inn first_tail vss nmos_lvt nfin=4  $ one of 16, matches Nfirst_p
Nfirst_n4 middle_p inn first_tail vss nmos_lvt nfin=4  $ one of 16, matches Nfirst_p
Nfirst_n5 middle_p inn first_tail vss nmos_lvt nfin=4  $ one of 16, matches Nfirst_p
Nfirst_n6 middle_p inn first_tail vss nmos_lvt nfin=4  $ one of 16, matches Nfirst_p
Nfirst_n7 middle_p inn first_tail vss nmos_lvt nfin=4  $ one of 16, matches Nfirst_p
Nfirst_n8 middle_p inn first_tail vss nmos_lvt nfin=4  $ one of 16, matches Nfirst_p
Nfirst_n9 middle_p inn first_tail vss nmos_lvt nfin=4  $ one of 16, matches Nfirst_p
Nfirst_n10 middle_p inn first_tail vss nmos_lvt nfin=4  $ one of 16, matches Nfirst_p
Nfirst_n11 middle_p inn first_tail vss nmos_lvt nfin=4  $ one of 16, matches Nfirst_p
Nfirst_n12 middle_p inn first_tail vss nmos_lvt nfin=4  $ one of 16, matches Nfirst_p
Nfirst_n13 middle_p inn first_tail vss nmos_lvt nfin=4  $ one of 16, matches Nfirst_p
Nfirst_n14 middle_p inn first_tail vss nmos_lvt nfin=4  $ one of 16, matches Nfirst_p
Nfirst_n15 middle_p inn first_tail vss nmos_lvt nfin=4  $ one of 16, matches Nfirst_p
Nfirst_tail first_tail ibias vss vss nmos_lvt nfin=70  $ 700 uA so the load drop reaches the fast corner
Rfirst_p vdd middle_p {1.3k*rscale}  $ gain near 3 at slow and pole near 30 GHz into the second stage
Rfirst_n vdd middle_n {1.3k*rscale}  $ matches Rfirst_p
Nfirst_source_p0 middle_p first_control vdd vdd pmos_lvt nfin=4  $ one of 8, up to 230 uA together for the slow corner
Nfirst_source_p1 middle_p first_control vdd vdd pmos_lvt nfin=4  $ one of 8, up to 230 uA together for the slow corner
Nfirst_source_p2 middle_p first_control vdd vdd pmos_lvt nfin=4  $ one of 8, up to 230 uA together for the slow corner
Nfirst_source_p3 middle_p first_control vdd vdd pmos_lvt nfin=4  $ one of 8, up to 230 uA together for the slow corner
Nfirst_source_p4 middle_p first_control vdd vdd pmos_lvt nfin=4  $ one of 8, up to 230 uA together for the slow corner
Nfirst_source_p5 middle_p first_control vdd vdd pmos_lvt nfin=4  $ one of 8, up to 230 uA together for the slow corner
Nfirst_source_p6 middle_p first_control vdd vdd pmos_lvt nfin=4  $ one of 8, up to 230 uA together for the slow corner
Nfirst_source_p7 middle_p first_control vdd vdd pmos_lvt nfin=4  $ one of 8, up to 230 uA together for the slow corner
Nfirst_source_n0 middle_n first_control vdd vdd pmos_lvt nfin=4  $ one of 8, matches Nfirst_source_p
Nfirst_source_n1 middle_n first_control vdd vdd pmos_lvt nfin=4  $ one of 8, matches Nfirst_source_p
Nfirst_source_n2 middle_n first_control vdd vdd pmos_lvt nfin=4  $ one of 8, matches Nfirst_source_p
Nfirst_source_n3 middle_n first_control vdd vdd pmos_lvt nfin=4  $ one of 8, matches Nfirst_source_p
Nfirst_source_n4 middle_n first_control vdd vdd pmos_lvt nfin=4  $ one of 8, matches Nfirst_source_p
Nfirst_source_n5 middle_n first_control vdd vdd pmos_lvt nfin=4  $ one of 8, matches Nfirst_source_p
Nfirst_source_n6 middle_n first_control vdd vdd pmos_lvt nfin=4  $ one of 8, matches Nfirst_source_p
Nfirst_source_n7 middle_n first_control vdd vdd pmos_lvt nfin=4  $ one of 8, matches Nfirst_source_p

* Amplify in the second stage
Nsecond_p0 outn middle_p second_tail vss nmos_lvt nfin=4  $ one of 16, 6 mS together at 8 uA a fin, light load on the first stage
Nsecond_p1 outn middle_p second_tail vss nmos_lvt nfin=4  $ one of 16, 6 mS together at 8 uA a fin, light load on the first stage
Nsecond_p2 outn middle_p second_tail vss nmos_lvt nfin=4  $ one of 16, 6 mS together at 8 uA a fin, light load on the first stage
Nsecond_p3 outn middle_p second_tail vss nmos_lvt nfin=4  $ one of 16, 6 mS together at 8 uA a fin, light load on the first stage
Nsecond_p4 outn middle_p second_tail vss nmos_lvt nfin=4  $ one of 16, 6 mS together at 8 uA a fin, light load on the first stage
Nsecond_p5 outn middle_p second_tail vss nmos_lvt nfin=4  $ one of 16, 6 mS together at 8 uA a fin, light load on the first stage
Nsecond_p6 outn middle_p second_tail vss nmos_lvt nfin=4  $ one of 16, 6 mS together at 8 uA a fin, light load on the first stage
Nsecond_p7 outn middle_p second_tail vss nmos_lvt nfin=4  $ one of 16, 6 mS together at 8 uA a fin, light load on the first stage
Nsecond_p8 outn middle_p second_tail vss nmos_lvt nfin=4  $ one of 16, 6 mS together at 8 uA a fin, light load on the first stage
Nsecond_p9 outn middle_p second_tail vss nmos_lvt nfin=4  $ one of 16, 6 mS together at 8 uA a fin, light load on the first stage
Nsecond_p10 outn middle_p second_tail vss nmos_lvt nfin=4  $ one of 16, 6 mS together at 8 uA a fin, light load on the first stage
Nsecond_p11 outn middle_p second_tail vss nmos_lvt nfin=4  $ one of 16, 6 mS together at 8 uA a fin, light load on the first stage
Nsecond_p12 outn middle_p second_tail vss nmos_lvt nfin=4  $ one of 16, 6 mS together at 8 uA a fin, light load on the first stage
Nsecond_p13 outn middle_p second_tail vss nmos_lvt nfin=4  $ one of 16, 6 mS together at 8 uA a fin, light load on the first stage
Nsecond_p14 outn middle_p second_tail vss nmos_lvt nfin=4  $ one of 16, 6 mS together at 8 uA a fin, light load on the first stage
Nsecond_p15 outn middle_p second_tail vss nmos_lvt nfin=4  $ one of 16, 6 mS together at 8 uA a fin, light load on the first stage
Nsecond_n0 outp middle_n second_tail vss nmos_lvt nfin=4  $ one of 16, matches Nsecond_p
Nsecond_n1 outp middle_n second_tail vss nmos_lvt nfin=4  $ one of 16, matches Nsecond_p
Nsecond_n2 outp middle_n second_tail vss nmos_lvt nfin=4  $ one of 16, matches Nsecond_p
Nsecond_n3 outp middle_n second_tail vss nmos_lvt nfin=4  $ one of 16, matches Nsecond_p
Nsecond_n4 outp middle_n second_tail vss nmos_lvt nfin=4  $ one of 16, matches Nsecond_p
Nsecond_n5 outp middle_n second_tail vss nmos_lvt nfin=4  $ one of 16, matches Nsecond_p
Nsecond_n6 outp middle_n second_tail vss nmos_lvt nfin=4  $ one of 16, matches Nsecond_p
Nsecond_n7 outp middle_n second_tail vss nmos_lvt nfin=4  $ one of 16, matches Nsecond_p
Nsecond_n8 outp middle_n second_tail vss nmos_lvt nfin=4  $ one of 16, matches Nsecond_p
Nsecond_n9 outp middle_n second_tail vss nmos_lvt nfin=4  $ one of 16, matches Nsecond_p
Nsecond_n10 outp middle_n second_tail vss nmos_lvt nfin=4  $ one of 16, matches Nsecond_p
Nsecond_n11 outp middle_n second_tail vss nmos_lvt nfin=4  $ one of 16, matches Nsecond_p
Nsecond_n12 outp middle_n second_tail vss nmos_lvt nfin=4  $ one of 16, matches Nsecond_p
Nsecond_n13 outp middle_n second_tail vss nmos_lvt nfin=4  $ one of 16, matches Nsecond_p
Nsecond_n14 outp middle_n second_tail vss nmos_lvt nfin=4  $ one of 16, matches Nsecond_p
Nsecond_n15 outp middle_n second_tail vss nmos_lvt nfin=4  $ one of 16, matches Nsecond_p
Nsecond_tail second_tail tail_gate vss vss nmos_lvt nfin=100  $ 1 mA so the load drop reaches the fast corner
Rsecond_p vdd outp {1.2k*rscale}  $ gain near 3 at slow and pole near 30 GHz into 6 fF
Rsecond_n vdd outn {1.2k*rscale}  $ matches Rsecond_p
Nsecond_source_p0 outp second_control vdd vdd pmos_lvt nfin=4  $ one of 12, up to 370 uA together for the slow corner
Nsecond_source_p1 outp second_control vdd vdd pmos_lvt nfin=4  $ one of 12, up to 370 uA together for the slow corner
Nsecond_source_p2 outp second_control vdd vdd pmos_lvt nfin=4  $ one of 12, up to 370 uA together for the slow corner
Nsecond_source_p3 outp second_control vdd vdd pmos_lvt nfin=4  $ one of 12, up to 370 uA together for the slow corner
Nsecond_source_p4 outp second_control vdd vdd pmos_lvt nfin=4  $ one of 12, up to 370 uA together for the slow corner
Nsecond_source_p5 outp second_control vdd vdd pmos_lvt nfin=4  $ one of 12, up to 370 uA together for the slow corner
Nsecond_source_p6 outp second_control vdd vdd pmos_lvt nfin=4  $ one of 12, up to 370 uA together for the slow corner
Nsecond_source_p7 outp second_control vdd vdd pmos_lvt nfin=4  $ one of 12, up to 370 uA together for the slow corner
Nsecond_source_p8 outp second_control vdd vdd pmos_lvt nfin=4  $ one of 12, up to 370 uA together for the slow corner
Nsecond_source_p9 outp second_control vdd vdd pmos_lvt nfin=4  $ one of 12, up to 370 uA together for the slow corner
Nsecond_source_p10 outp second_control vdd vdd pmos_lvt nfin=4  $ one of 12, up to 370 uA together for the slow corner
Nsecond_source_p11 outp second_control vdd vdd pmos_lvt nfin=4  $ one of 12, up to 370 uA together for the slow corner
Nsecond_source_n0 outn second_control vdd vdd pmos_lvt nfin=4  $ one of 12, matches Nsecond_source_p
Nsecond_source_n1 outn second_control vdd vdd pmos_lvt nfin=4  $ one of 12, matches Nsecond_source_p
Nsecond_source_n2 outn second_control vdd vdd pmos_lvt nfin=4  $ one of 12, matches Nsecond_source_p
Nsecond_source_n3 outn second_control vdd vdd pmos_lvt nfin=4  $ one of 12, matches Nsecond_source_p
Nsecond_source_n4 outn second_control vdd vdd pmos_lvt nfin=4  $ one of 12, matches Nsecond_source_p
Nsecond_source_n5 outn second_control vdd vdd pmos_lvt nfin=4  $ one of 12, matches Nsecond_source_p
Nsecond_source_n6 outn second_control vdd vdd pmos_lvt nfin=4  $ one of 12, matches Nsecond_source_p
Nsecond_source_n7 outn second_control vdd vdd pmos_lvt nfin=4  $ one of 12, matches Nsecond_source_p
Nsecond_source_n8 outn second_control vdd vdd pmos_lvt nfin=4  $ one of 12, matches Nsecond_source_p
Nsecond_source_n9 outn second_control vdd vdd pmos_lvt nfin=4  $ one of 12, matches Nsecond_source_p
Nsecond_source_n10 outn second_control vdd vdd pmos_lvt nfin=4  $ one of 12, matches Nsecond_source_p
Nsecond_source_n11 outn second_control vdd vdd pmos_lvt nfin=4  $ one of 12, matches Nsecond_source_p

* Share the common-mode reference
Rref_top vdd reference {20k*rscale}  $ reference at 5/7 of vdd, 0.5 V at typical
Rref_bottom reference vss {50k*rscale}  $ 10 uA divider

* Hold the first stage common mode
Rfirst_sense_p middle_p first_sense {10k*rscale}  $ eight times the load, little gain loss
Rfirst_sense_n middle_n first_sense {10k*rscale}  $ matches Rfirst_sense_p
Nfirst_error_sense first_mirror first_sense first_error_tail vss nmos_lvt nfin=2  $ 10 uA each side
Nfirst_error_reference first_control reference first_error_tail vss nmos_lvt nfin=2  $ matches Nfirst_error_sense
Nfirst_error_tail first_error_tail ibias vss vss nmos_lvt nfin=2  $ 20 uA
Nfirst_error_diode first_mirror first_mirror vdd vdd pmos_lvt nfin=2  $ mirror load
Nfirst_error_mirror first_control first_mirror vdd vdd pmos_lvt nfin=2  $ matches Nfirst_error_diode
Cfirst_comp first_control vdd {50f*cscale}  $ dominant pole, the common mode settles in 1 ns without ringing

* Hold the second stage common mode
Rsecond_sense_p outp second_sense {10k*rscale}  $ eight times the load, little gain loss
Rsecond_sense_n outn second_sense {10k*rscale}  $ matches Rsecond_sense_p
Nsecond_error_sense second_mirror second_sense second_error_tail vss nmos_lvt nfin=2  $ 10 uA each side
Nsecond_error_reference second_control reference second_error_tail vss nmos_lvt nfin=2  $ matches Nsecond_error_sense
Nsecond_error_tail second_error_tail ibias vss vss nmos_lvt nfin=2  $ 20 uA
Nsecond_error_diode second_mirror second_mirror vdd vdd pmos_lvt nfin=2  $ mirror load
Nsecond_error_mirror second_control second_mirror vdd vdd pmos_lvt nfin=2  $ matches Nsecond_error_diode
Csecond_comp second_control vdd {50f*cscale}  $ dominant pole, the common mode settles in 1 ns without ringing

* Switch off the second tail while zeroing
* With the tail off, the short carries no driven differential.
Ntail_pass_down tail_gate zero_b ibias vss nmos_lvt nfin=2  $ gate switch, no dc current
Ntail_pass_up tail_gate zero ibias vdd pmos_lvt nfin=2  $ gate switch, no dc current
Ntail_off tail_gate zero vss vss nmos_lvt nfin=2  $ holds the tail off

* Hold the outputs on resistors while zeroing
* Transistor currents into the shorted outputs carry their mismatch across the short, so the
* load sources are switched off and the common mode comes from resistor dividers alone.
Nsecond_hold second_control zero_b vdd vdd pmos_lvt nfin=2  $ switches the load sources off, fights at most the 20 uA error tail
Rzero_p outp zero_tap_p {2.8k*rscale}  $ with the switch 5/2 of the load, so the divider sits near 5/7 of vdd
Rzero_n outn zero_tap_n {2.8k*rscale}  $ matches Rzero_p
Nzero_switch_p0 zero_tap_p zero vss vss nmos_lvt nfin=8  $ one of 4, about 180 ohm together, so its mismatch moves the output by about 0.1 mV
Nzero_switch_p1 zero_tap_p zero vss vss nmos_lvt nfin=8  $ one of 4, about 180 ohm together, so its mismatch moves the output by about 0.1 mV
Nzero_switch_p2 zero_tap_p zero vss vss nmos_lvt nfin=8  $ one of 4, about 180 ohm together, so its mismatch moves the output by about 0.1 mV
Nzero_switch_p3 zero_tap_p zero vss vss nmos_lvt nfin=8  $ one of 4, about 180 ohm together, so its mismatch moves the output by about 0.1 mV
Nzero_switch_n0 zero_tap_n zero vss vss nmos_lvt nfin=8  $ one of 4, matches Nzero_switch_p
Nzero_switch_n1 zero_tap_n zero vss vss nmos_lvt nfin=8  $ one of 4, matches Nzero_switch_p
Nzero_switch_n2 zero_tap_n zero vss vss nmos_lvt nfin=8  $ one of 4, matches Nzero_switch_p
Nzero_switch_n3 zero_tap_n zero vss vss nmos_lvt nfin=8  $ one of 4, matches Nzero_switch_p

* Short the outputs
Nshort_down outp zero outn vss nmos_lvt nfin=8  $ carries no driven differential, size sets only settling
Nshort_up outp zero_b outn vdd pmos_lvt nfin=8  $ conducts at the 0.5 V common mode where the nmos is weak

* Load local nets
Cw_zero_b zero_b vss {cwire}
Cw_middle_p middle_p vss {cwire}
Cw_middle_n middle_n vss {cwire}
Cw_first_tail first_tail vss {cwire}
Cw_second_tail second_tail vss {cwire}
Cw_first_control first_control vss {cwire}
Cw_second_control second_control vss {cwire}
Cw_reference reference vss {cwire}
Cw_first_sense first_sense vss {cwire}
Cw_second_sense second_sense vss {cwire}
Cw_first_mirror first_mirror vss {cwire}
Cw_second_mirror second_mirror vss {cwire}
Cw_first_error_tail first_error_tail vss {cwire}
Cw_second_error_tail second_error_tail vss {cwire}
Cw_tail_gate tail_gate vss {cwire}
Cw_zero_tap_p zero_tap_p vss {cwire}
Cw_zero_tap_n zero_tap_n vss {cwire}

.ends la
