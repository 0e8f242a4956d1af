* Two-stage CML limiting amplifier

.subckt la inp inn zero outp outn ibias vdd vss

* Invert zero
Ninvert_up zero_b zero vdd vdd pmos_lvt nfin=2  $ drives only switch gates
Ninvert_down zero_b zero vss vss nmos_lvt nfin=2  $ drives only switch gates

* Amplify in the first stage
* The loads spread 20 % with the corner while the tails hold their current, so each stage
* takes part of its load current from pmos sources set by a common-mode loop.
Nfirst_p middle_n inp first_tail vss nmos_lvt nfin=64  $ 4.5 mS at 5 uA a fin
Nfirst_n middle_p inn first_tail vss nmos_lvt nfin=64  $ matches Nfirst_p
Nfirst_tail first_tail ibias vss vss nmos_lvt nfin=70  $ 700 uA so the load drop reaches the fast corner
Rfirst_p vdd middle_p {1.3k*rscale}  $ gain near 3 at slow and pole near 30 GHz into the second stage
Rfirst_n vdd middle_n {1.3k*rscale}  $ matches Rfirst_p
Nfirst_source_p middle_p first_control vdd vdd pmos_lvt nfin=32  $ up to 230 uA for the slow corner
Nfirst_source_n middle_n first_control vdd vdd pmos_lvt nfin=32  $ matches Nfirst_source_p

* Amplify in the second stage
Nsecond_p outn middle_p second_tail vss nmos_lvt nfin=64  $ 6 mS at 8 uA a fin, light load on the first stage
Nsecond_n outp middle_n second_tail vss nmos_lvt nfin=64  $ matches Nsecond_p
Nsecond_tail second_tail tail_gate vss vss nmos_lvt nfin=100  $ 1 mA so the load drop reaches the fast corner
Rsecond_p vdd outp {1.2k*rscale}  $ gain near 3 at slow and pole near 30 GHz into 6 fF
Rsecond_n vdd outn {1.2k*rscale}  $ matches Rsecond_p
Nsecond_source_p outp second_control vdd vdd pmos_lvt nfin=48  $ up to 370 uA for the slow corner
Nsecond_source_n outn second_control vdd vdd pmos_lvt nfin=48  $ matches Nsecond_source_p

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
* With the tail off and matched sinks in its place, the short carries no driven differential.
Ntail_pass_down tail_gate zero_b ibias vss nmos_lvt nfin=2  $ gate switch, no dc current
Ntail_pass_up tail_gate zero ibias vdd pmos_lvt nfin=2  $ gate switch, no dc current
Ntail_off tail_gate zero vss vss nmos_lvt nfin=2  $ holds the tail off

* Replace the tail with matched sinks while zeroing
Nzero_pass_down zero_gate zero ibias vss nmos_lvt nfin=2  $ gate switch, no dc current
Nzero_pass_up zero_gate zero_b ibias vdd pmos_lvt nfin=2  $ gate switch, no dc current
Nzero_off zero_gate zero_b vss vss nmos_lvt nfin=2  $ holds the sinks off in use
Nzero_sink_p outp zero_gate vss vss nmos_lvt nfin=35  $ near the slow tail current, the common-mode loop trims the rest
Nzero_sink_n outn zero_gate vss vss nmos_lvt nfin=35  $ matches Nzero_sink_p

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
Cw_zero_gate zero_gate vss {cwire}

.ends la
