* Receive lane

.subckt lane pad clk8_in clk8b_in clk4a_in clk2a_in clk4b_in clk2b_in iref z1 z0 zero
+ dcoc_trim5 dcoc_trim4 dcoc_trim3 dcoc_trim2 dcoc_trim1 dcoc_trim0
+ fe_trim6 fe_trim5 fe_trim4 fe_trim3 fe_trim2 fe_trim1 fe_trim0
+ slice_a_trim5 slice_a_trim4 slice_a_trim3 slice_a_trim2 slice_a_trim1 slice_a_trim0
+ slice_b_trim5 slice_b_trim4 slice_b_trim3 slice_b_trim2 slice_b_trim1 slice_b_trim0
+ sar_clk_in sar_code6 sar_code5 sar_code4 sar_code3 sar_code2 sar_code1 sar_code0 sar_dither1 sar_dither0 sar_cmp
+ qa0 qa1 qa2 qa3 qb0 qb1 qb2 qb3
+ vdd_tia vdd_s2d vdd_ctle vdd_la vdd_dcoc vdd_slicer vdd_demux vdd_clk vdd_bias vdd_sar vss

* Front end and replica
Xtia pad tia_out vdd_tia vss tia size=1  $ full size on the photodiode pad
Xreplica replica_in replica_out vdd_tia vss tia size=0.25  $ quarter size tracks the trip point at a quarter of the power
Creplica replica_in vss {58f*cscale}  $ a quarter of the pad and junction on the full-size input
Xfetrim fe_trim6 fe_trim5 fe_trim4 fe_trim3 fe_trim2 fe_trim1 fe_trim0 replica_in nbias pbias
+ vdd_tia vss fetrim  $ balances the front-end offset in both signs, on the replica's supply

* Differential gain chain
Xs2d tia_out replica_out s2d_p s2d_n nbias vdd_s2d vss s2d  $ single ended to differential
Xctle s2d_p s2d_n z1 z0 ctle_p ctle_n nbias vdd_ctle vss ctle  $ equalises the photodiode pole and pad
Xla ctle_p ctle_n zero la_p la_n nbias vdd_la vss la  $ limits to the slicer swing

* Offset loop
Xdcoc la_p la_n zero dcoc_trim5 dcoc_trim4 dcoc_trim3 dcoc_trim2 dcoc_trim1 dcoc_trim0
+ pad lpf nbias vdd_dcoc vss dcoc  $ sinks the average photocurrent at the pad

* Half-rate slicers
Xslice_a la_p la_n clk8 slice_a_trim5 slice_a_trim4 slice_a_trim3 slice_a_trim2 slice_a_trim1
+ slice_a_trim0 slice_a_p slice_a_n vdd_slicer vss slicer  $ even bits on the 0 degree clock
Xslice_b la_p la_n clk8b slice_b_trim5 slice_b_trim4 slice_b_trim3 slice_b_trim2 slice_b_trim1
+ slice_b_trim0 slice_b_p slice_b_n vdd_slicer vss slicer  $ odd bits on the 180 degree clock

* Demultiplexers
Xdemux_a slice_a_p clk4a clk2a qa0 qa1 qa2 qa3 vdd_demux vss demux  $ even bits to 2 Gb/s
Xdemux_b slice_b_p clk4b clk2b qb0 qb1 qb2 qb3 vdd_demux vss demux  $ odd bits to 2 Gb/s

* Clock buffers
Xclk8 clk8_in clk8 vdd_clk vss clkbuf  $ slicer A clock
Xclk8b clk8b_in clk8b vdd_clk vss clkbuf  $ slicer B clock
Xclk4a clk4a_in clk4a vdd_clk vss clkbuf  $ demux A first stage
Xclk2a clk2a_in clk2a vdd_clk vss clkbuf  $ demux A second stage and retiming
Xclk4b clk4b_in clk4b vdd_clk vss clkbuf  $ demux B first stage
Xclk2b clk2b_in clk2b vdd_clk vss clkbuf  $ demux B second stage and retiming

* SAR monitor
Xsar_dac sar_code6 sar_code5 sar_code4 sar_code3 sar_code2 sar_code1 sar_code0 sar_dither1 sar_dither0
+ sar_level pbias vdd_sar vss sar_dac  $ string level under trial
Xsar_cmp lpf sar_level sar_clk sar_cmp pbias vdd_sar vss sarcmp  $ lpf against the string, fires on the rising clock
Xclk_sar sar_clk_in sar_clk vdd_sar vss clkbuf  $ comparator clock from the word clock domain

* Bias
Xbias iref nbias pbias vdd_bias vss bias  $ tails of s2d, ctle, la and dcoc

* Wire load
Cw_tia_out tia_out vss {cwire}
Cw_replica_in replica_in vss {cwire}
Cw_replica_out replica_out vss {cwire}
Cw_s2d_p s2d_p vss {cwire}
Cw_s2d_n s2d_n vss {cwire}
Cw_ctle_p ctle_p vss {cwire}
Cw_ctle_n ctle_n vss {cwire}
Cw_la_p la_p vss {cwire}
Cw_la_n la_n vss {cwire}
Cw_lpf lpf vss {cwire}
Cw_slice_a_p slice_a_p vss {cwire}
Cw_slice_a_n slice_a_n vss {cwire}
Cw_slice_b_p slice_b_p vss {cwire}
Cw_slice_b_n slice_b_n vss {cwire}
Cw_clk8 clk8 vss {cwire}
Cw_clk8b clk8b vss {cwire}
Cw_clk4a clk4a vss {cwire}
Cw_clk2a clk2a vss {cwire}
Cw_clk4b clk4b vss {cwire}
Cw_clk2b clk2b vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_sar_level sar_level vss {cwire}
Cw_sar_clk sar_clk vss {cwire}

.ends lane
