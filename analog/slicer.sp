* Clocked comparator with SR latch

.subckt slicer inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss

* Sample on the rising clock edge
Nmtail tail clk vss vss nmos_lvt nfin=14  $ tail switch as wide as the pair
* The pair and the trim pair are split into two instances so that the pair offset stays that of one 14-fin pair.
Nminp0 dn_src inp tail vss nmos_slvt nfin=7  $ one of 2, low threshold for overdrive
Nminp1 dn_src inp tail vss nmos_slvt nfin=7  $ one of 2, low threshold for overdrive
Nminn0 dp_src inn tail vss nmos_slvt nfin=7  $ one of 2, matches Nminp0
Nminn1 dp_src inn tail vss nmos_slvt nfin=7  $ one of 2, matches Nminp0

* Add the trim voltage through a copy of the pair
* The copy matches the pair in size, tail and common mode, so its current balances the pair's
* exactly at an input of minus the trim voltage, whatever the corner.
Nmtrimtail trimtail clk vss vss nmos_lvt nfin=14  $ matches the pair's tail
Nmtrimp0 dn_src trim_p trimtail vss nmos_slvt nfin=7  $ one of 2, matches Nminp0
Nmtrimp1 dn_src trim_p trimtail vss nmos_slvt nfin=7  $ one of 2, matches Nminp0
Nmtrimn0 dp_src trim_n trimtail vss nmos_slvt nfin=7  $ one of 2, matches Nminp0
Nmtrimn1 dp_src trim_n trimtail vss nmos_slvt nfin=7  $ one of 2, matches Nminp0

* Regenerate
Nmlatn dn dp dn_src vss nmos_lvt nfin=6  $ sized against the set and reset inverter load
Nmlatp dp dn dp_src vss nmos_lvt nfin=6  $ sized against the set and reset inverter load
Nmlatpn dn dp vdd vdd pmos_lvt nfin=4  $ pulls the losing side back to vdd
Nmlatpp dp dn vdd vdd pmos_lvt nfin=4  $ pulls the losing side back to vdd

* Precharge while the clock is low
Nmpren dn clk vdd vdd pmos_lvt nfin=2  $ resets dn within the 62 ps low phase
Nmprep dp clk vdd vdd pmos_lvt nfin=2  $ resets dp within the 62 ps low phase
Nmpresn dn_src clk vdd vdd pmos_lvt nfin=4  $ recharges the pair drain
Nmpresp dp_src clk vdd vdd pmos_lvt nfin=4  $ recharges the pair drain

* Buffer the trim bits in both polarities
Nmtrimbp0 trimb0 trim0 vdd vdd pmos_lvt nfin=1  $ minimum size
Nmtrimbn0 trimb0 trim0 vss vss nmos_lvt nfin=1  $ minimum size
Nmtrimtp0 trimt0 trimb0 vdd vdd pmos_lvt nfin=1  $ minimum size
Nmtrimtn0 trimt0 trimb0 vss vss nmos_lvt nfin=1  $ minimum size
Nmtrimbp1 trimb1 trim1 vdd vdd pmos_lvt nfin=1  $ minimum size
Nmtrimbn1 trimb1 trim1 vss vss nmos_lvt nfin=1  $ minimum size
Nmtrimtp1 trimt1 trimb1 vdd vdd pmos_lvt nfin=1  $ minimum size
Nmtrimtn1 trimt1 trimb1 vss vss nmos_lvt nfin=1  $ minimum size
Nmtrimbp2 trimb2 trim2 vdd vdd pmos_lvt nfin=2  $ on resistance under 1 % of its ladder resistor
Nmtrimbn2 trimb2 trim2 vss vss nmos_lvt nfin=2  $ on resistance under 1 % of its ladder resistor
Nmtrimtp2 trimt2 trimb2 vdd vdd pmos_lvt nfin=2  $ on resistance under 1 % of its ladder resistor
Nmtrimtn2 trimt2 trimb2 vss vss nmos_lvt nfin=2  $ on resistance under 1 % of its ladder resistor
Nmtrimbp3 trimb3 trim3 vdd vdd pmos_lvt nfin=4  $ on resistance under 1 % of its ladder resistor
Nmtrimbn3 trimb3 trim3 vss vss nmos_lvt nfin=4  $ on resistance under 1 % of its ladder resistor
Nmtrimtp3 trimt3 trimb3 vdd vdd pmos_lvt nfin=4  $ on resistance under 1 % of its ladder resistor
Nmtrimtn3 trimt3 trimb3 vss vss nmos_lvt nfin=4  $ on resistance under 1 % of its ladder resistor
Nmtrimbp4 trimb4 trim4 vdd vdd pmos_lvt nfin=8  $ on resistance under 1 % of its ladder resistor
Nmtrimbn4 trimb4 trim4 vss vss nmos_lvt nfin=8  $ on resistance under 1 % of its ladder resistor
Nmtrimtp4 trimt4 trimb4 vdd vdd pmos_lvt nfin=8  $ on resistance under 1 % of its ladder resistor
Nmtrimtn4 trimt4 trimb4 vss vss nmos_lvt nfin=8  $ on resistance under 1 % of its ladder resistor
Nmtrimbp5 trimb5 trim5 vdd vdd pmos_lvt nfin=16  $ on resistance under 1 % of its ladder resistor
Nmtrimbn5 trimb5 trim5 vss vss nmos_lvt nfin=16  $ on resistance under 1 % of its ladder resistor
Nmtrimtp5 trimt5 trimb5 vdd vdd pmos_lvt nfin=16  $ on resistance under 1 % of its ladder resistor
Nmtrimtn5 trimt5 trimb5 vss vss nmos_lvt nfin=16  $ on resistance under 1 % of its ladder resistor

* Set the trim voltage with switched resistors
* Each bit drives one resistor to each side in opposite senses, so the conductance on each node stays
* constant and the voltage is linear in the code. One step is 2 vdd / 491 (2.85 mV at 0.7 V) and the
* common mode is 5/7 of vdd, like the limiting amplifier's output.
Rladder0_p trimt0 trim_p {3.2meg*rscale}  $ weight 1, the unit
Rladder0_n trimb0 trim_n {3.2meg*rscale}  $ weight 1, the unit
Rladder1_p trimt1 trim_p {1.6meg*rscale}  $ weight 2
Rladder1_n trimb1 trim_n {1.6meg*rscale}  $ weight 2
Rladder2_p trimt2 trim_p {800k*rscale}  $ weight 4
Rladder2_n trimb2 trim_n {800k*rscale}  $ weight 4
Rladder3_p trimt3 trim_p {400k*rscale}  $ weight 8
Rladder3_n trimb3 trim_n {400k*rscale}  $ weight 8
Rladder4_p trimt4 trim_p {200k*rscale}  $ weight 16
Rladder4_n trimb4 trim_n {200k*rscale}  $ weight 16
Rladder5_p trimb5 trim_p {100k*rscale}  $ weight -32, the sign bit drives the other way
Rladder5_n trimt5 trim_n {100k*rscale}  $ weight -32, the sign bit drives the other way
Rcentre_p trim_p vss {3.2meg*rscale}  $ one unit that puts code zero at zero volts
Rcentre_n vdd trim_n {3.2meg*rscale}  $ balances Rcentre_p
Rtop_p vdd trim_p {10.04k*rscale}  $ sets the common mode with Rbottom_p
Rbottom_p trim_p vss {29.55k*rscale}  $ 491 units in total on the node
Rtop_n vdd trim_n {10.04k*rscale}  $ matches Rtop_p
Rbottom_n trim_n vss {29.55k*rscale}  $ matches Rbottom_p
Chold_p trim_p vss {100f*cscale}  $ holds the trim gates against the pair's kickback
Chold_n trim_n vss {100f*cscale}  $ matches Chold_p

* Buffer the decision so the latch state never loads dn and dp
* The buffers switch low so that a slow common dip of dn and dp sets neither input.
Nmsetp set dn vdd vdd pmos_lvt nfin=6  $ strong pullup, low trip point
Nmsetn set dn vss vss nmos_lvt nfin=2  $ weak pulldown, resets during precharge
Nmresetp reset dp vdd vdd pmos_lvt nfin=6  $ strong pullup, low trip point
Nmresetn reset dp vss vss nmos_lvt nfin=2  $ weak pulldown, resets during precharge

* Hold the decision through precharge
Nmnorpa state_p_mid reset vdd vdd pmos_lvt nfin=2  $ series pullup, light internal load
Nmnorpb state_p state_n state_p_mid vdd pmos_lvt nfin=2  $ series pullup, light internal load
Nmnorna state_p reset vss vss nmos_lvt nfin=2  $ pulldown, light internal load
Nmnornb state_p state_n vss vss nmos_lvt nfin=2  $ pulldown, light internal load
Nmnorpc state_n_mid set vdd vdd pmos_lvt nfin=2  $ series pullup, light internal load
Nmnorpd state_n state_p state_n_mid vdd pmos_lvt nfin=2  $ series pullup, light internal load
Nmnornc state_n set vss vss nmos_lvt nfin=2  $ pulldown, light internal load
Nmnornd state_n state_p vss vss nmos_lvt nfin=2  $ pulldown, light internal load

* Drive the outputs
* Each output copies its latch node but falls straight from the opposite input.
Nmoutpa outp_mid reset vdd vdd pmos_lvt nfin=8  $ series pullup into 2 fF and the demux input
Nmoutpb outp state_n outp_mid vdd pmos_lvt nfin=8  $ series pullup into 2 fF and the demux input
Nmoutpc outp reset vss vss nmos_lvt nfin=4  $ pulldown into 2 fF
Nmoutpd outp state_n vss vss nmos_lvt nfin=4  $ pulldown into 2 fF
Nmoutna outn_mid set vdd vdd pmos_lvt nfin=8  $ series pullup into 2 fF and the demux input
Nmoutnb outn state_p outn_mid vdd pmos_lvt nfin=8  $ series pullup into 2 fF and the demux input
Nmoutnc outn set vss vss nmos_lvt nfin=4  $ pulldown into 2 fF
Nmoutnd outn state_p vss vss nmos_lvt nfin=4  $ pulldown into 2 fF

* Load every local net with wire
Cw_tail tail vss {cwire}
Cw_trimtail trimtail vss {cwire}
Cw_trim_p trim_p vss {cwire}
Cw_trim_n trim_n vss {cwire}
Cw_dn_src dn_src vss {cwire}
Cw_dp_src dp_src vss {cwire}
Cw_dn dn vss {cwire}
Cw_dp dp vss {cwire}
Cw_set set vss {cwire}
Cw_reset reset vss {cwire}
Cw_state_p state_p vss {cwire}
Cw_state_n state_n vss {cwire}
Cw_state_p_mid state_p_mid vss {cwire}
Cw_state_n_mid state_n_mid vss {cwire}
Cw_outp_mid outp_mid vss {cwire}
Cw_outn_mid outn_mid vss {cwire}
Cw_trimb0 trimb0 vss {cwire}
Cw_trimb1 trimb1 vss {cwire}
Cw_trimb2 trimb2 vss {cwire}
Cw_trimb3 trimb3 vss {cwire}
Cw_trimb4 trimb4 vss {cwire}
Cw_trimb5 trimb5 vss {cwire}
Cw_trimt0 trimt0 vss {cwire}
Cw_trimt1 trimt1 vss {cwire}
Cw_trimt2 trimt2 vss {cwire}
Cw_trimt3 trimt3 vss {cwire}
Cw_trimt4 trimt4 vss {cwire}
Cw_trimt5 trimt5 vss {cwire}

.ends slicer
