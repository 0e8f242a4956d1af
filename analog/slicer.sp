* Clocked comparator with SR latch

.subckt slicer inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss

* Sample on the rising clock edge
Nmtail tail clk vss vss nmos_lvt nfin=14  $ tail switch as wide as the pair
Nminp dn_src inp tail vss nmos_slvt nfin=14  $ low threshold for overdrive, sets the trim step
Nminn dp_src inn tail vss nmos_slvt nfin=14  $ low threshold for overdrive, sets the trim step

* Regenerate
Nmlatn dn dp dn_src vss nmos_lvt nfin=6  $ sized against the set and reset inverter load
Nmlatp dp dn dp_src vss nmos_lvt nfin=6  $ sized against the set and reset inverter load
Nmlatpn dn dp vdd vdd pmos_lvt nfin=4  $ pulls the losing side back to vdd
Nmlatpp dp dn vdd vdd pmos_lvt nfin=4  $ pulls the losing side back to vdd

* Precharge while the clock is low
Nmpren dn clk vdd vdd pmos_lvt nfin=2  $ resets dn within the 62 ps low phase
Nmprep dp clk vdd vdd pmos_lvt nfin=2  $ resets dp within the 62 ps low phase
Nmpresn dn_src clk vdd vdd pmos_lvt nfin=4  $ recharges the pair drain and its trim varactors
Nmpresp dp_src clk vdd vdd pmos_lvt nfin=4  $ recharges the pair drain and its trim varactors

* Buffer the trim bits in both polarities
Nmtrimbp0 trimb0 trim0 vdd vdd pmos_lvt nfin=1  $ minimum size
Nmtrimbn0 trimb0 trim0 vss vss nmos_lvt nfin=1  $ minimum size
Nmtrimtp0 trimt0 trimb0 vdd vdd pmos_lvt nfin=1  $ minimum size
Nmtrimtn0 trimt0 trimb0 vss vss nmos_lvt nfin=1  $ minimum size
Nmtrimbp1 trimb1 trim1 vdd vdd pmos_lvt nfin=1  $ minimum size
Nmtrimbn1 trimb1 trim1 vss vss nmos_lvt nfin=1  $ minimum size
Nmtrimtp1 trimt1 trimb1 vdd vdd pmos_lvt nfin=1  $ minimum size
Nmtrimtn1 trimt1 trimb1 vss vss nmos_lvt nfin=1  $ minimum size
Nmtrimbp2 trimb2 trim2 vdd vdd pmos_lvt nfin=2  $ holds the varactor terminals against kickback
Nmtrimbn2 trimb2 trim2 vss vss nmos_lvt nfin=2  $ holds the varactor terminals against kickback
Nmtrimtp2 trimt2 trimb2 vdd vdd pmos_lvt nfin=2  $ holds the varactor terminals against kickback
Nmtrimtn2 trimt2 trimb2 vss vss nmos_lvt nfin=2  $ holds the varactor terminals against kickback
Nmtrimbp3 trimb3 trim3 vdd vdd pmos_lvt nfin=4  $ holds the varactor terminals against kickback
Nmtrimbn3 trimb3 trim3 vss vss nmos_lvt nfin=4  $ holds the varactor terminals against kickback
Nmtrimtp3 trimt3 trimb3 vdd vdd pmos_lvt nfin=4  $ holds the varactor terminals against kickback
Nmtrimtn3 trimt3 trimb3 vss vss nmos_lvt nfin=4  $ holds the varactor terminals against kickback
Nmtrimbp4 trimb4 trim4 vdd vdd pmos_lvt nfin=8  $ holds the varactor terminals against kickback
Nmtrimbn4 trimb4 trim4 vss vss nmos_lvt nfin=8  $ holds the varactor terminals against kickback
Nmtrimtp4 trimt4 trimb4 vdd vdd pmos_lvt nfin=8  $ holds the varactor terminals against kickback
Nmtrimtn4 trimt4 trimb4 vss vss nmos_lvt nfin=8  $ holds the varactor terminals against kickback
Nmtrimbp5 trimb5 trim5 vdd vdd pmos_lvt nfin=16  $ holds the varactor terminals against kickback
Nmtrimbn5 trimb5 trim5 vss vss nmos_lvt nfin=16  $ holds the varactor terminals against kickback
Nmtrimtp5 trimt5 trimb5 vdd vdd pmos_lvt nfin=16  $ holds the varactor terminals against kickback
Nmtrimtn5 trimt5 trimb5 vss vss nmos_lvt nfin=16  $ holds the varactor terminals against kickback

* Trim by varactors on the pair drains
* A positive code acts as a positive input of one step per code.
* A varactor holds its high capacitance while its source and drain are low. Every bit
* moves the same fin count from one side to the other, so the total load stays constant.
Nmvarn0 trimt0 dn_src trimt0 vss nmos_slvt nfin=1  $ weight 1, loads the inp side while trim0 is low
Nmvarp0 trimb0 dp_src trimb0 vss nmos_slvt nfin=1  $ weight 1, loads the inn side while trim0 is high
Nmvarn1 trimt1 dn_src trimt1 vss nmos_slvt nfin=2  $ weight 2, loads the inp side while trim1 is low
Nmvarp1 trimb1 dp_src trimb1 vss nmos_slvt nfin=2  $ weight 2, loads the inn side while trim1 is high
Nmvarn2 trimt2 dn_src trimt2 vss nmos_slvt nfin=4  $ weight 4, loads the inp side while trim2 is low
Nmvarp2 trimb2 dp_src trimb2 vss nmos_slvt nfin=4  $ weight 4, loads the inn side while trim2 is high
Nmvarn3 trimt3 dn_src trimt3 vss nmos_slvt nfin=8  $ weight 8, loads the inp side while trim3 is low
Nmvarp3 trimb3 dp_src trimb3 vss nmos_slvt nfin=8  $ weight 8, loads the inn side while trim3 is high
Nmvarn4 trimt4 dn_src trimt4 vss nmos_slvt nfin=16  $ weight 16, loads the inp side while trim4 is low
Nmvarp4 trimb4 dp_src trimb4 vss nmos_slvt nfin=16  $ weight 16, loads the inn side while trim4 is high
Nmvarn5 trimb5 dn_src trimb5 vss nmos_slvt nfin=32  $ weight 32, loads the inp side for negative codes
Nmvarp5 trimt5 dp_src trimt5 vss nmos_slvt nfin=32  $ weight 32, loads the inn side for positive and zero codes
Nmvarnh vss dn_src vss vss nmos_slvt nfin=1  $ fixed unit that centres code zero
Nmvarph vdd dp_src vdd vss nmos_slvt nfin=1  $ balances the fixed unit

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
