* Clock buffer

.subckt clkbuf in out vdd vss

* Take the clock off the 50 ohm line
Np1 stage1 in vdd vdd pmos_lvt nfin=1  $ light load on the source line
Nn1 stage1 in vss vss nmos_lvt nfin=1  $ light load on the source line

* Build up drive
Np2 stage2 stage1 vdd vdd pmos_lvt nfin=2  $ fanout of two
Nn2 stage2 stage1 vss vss nmos_lvt nfin=2  $ fanout of two
Np3 stage3 stage2 vdd vdd pmos_lvt nfin=4  $ fanout of two
Nn3 stage3 stage2 vss vss nmos_lvt nfin=4  $ fanout of two

* Drive the clock load
Np4 out stage3 vdd vdd pmos_lvt nfin=6  $ 5 ps edge into a slicer clock input at typical
Nn4 out stage3 vss vss nmos_lvt nfin=6  $ 5 ps edge into a slicer clock input at typical

* Load every local net with wire
Cw_stage1 stage1 vss {cwire}
Cw_stage2 stage2 vss {cwire}
Cw_stage3 stage3 vss {cwire}

.ends clkbuf
