* Two-stage 1:4 demultiplexer

* Static latch with keepers, transparent while enable is high
.subckt demux_latch d enable enable_bar q vdd vss

* Pass the data while enabled
Npd pin d vdd vdd pmos_lvt nfin=1  $ minimum, fast enough at 4 GHz
Npe m enable_bar pin vdd pmos_lvt nfin=1  $ minimum, fast enough at 4 GHz
Nne m enable nin vss nmos_lvt nfin=1  $ minimum, fast enough at 4 GHz
Nnd nin d vss vss nmos_lvt nfin=1  $ minimum, fast enough at 4 GHz

* Drive the output
Npo q m vdd vdd pmos_lvt nfin=1  $ minimum, loaded by at most four latch gates
Nno q m vss vss nmos_lvt nfin=1  $ minimum, loaded by at most four latch gates

* Hold the level while disabled
Npkq pkeep q vdd vdd pmos_lvt nfin=1  $ keeper, minimum because its stack is off while the latch passes data
Npke m enable pkeep vdd pmos_lvt nfin=1  $ keeper, minimum because its stack is off while the latch passes data
Nnke m enable_bar nkeep vss nmos_lvt nfin=1  $ keeper, minimum because its stack is off while the latch passes data
Nnkq nkeep q vss vss nmos_lvt nfin=1  $ keeper, minimum because its stack is off while the latch passes data

* Load every local net with wire
Cw_m m vss {cwire}
Cw_pin pin vss {cwire}
Cw_nin nin vss {cwire}
Cw_pkeep pkeep vss {cwire}
Cw_nkeep nkeep vss {cwire}

.ends demux_latch

* Output latch of the demultiplexer, a stronger inverter into the deserialiser input
.subckt demux_latch_out d enable enable_bar q vdd vss

* Pass the data while enabled
Npd pin d vdd vdd pmos_lvt nfin=1  $ minimum, fast enough at 2 GHz
Npe m enable_bar pin vdd pmos_lvt nfin=1  $ minimum, fast enough at 2 GHz
Nne m enable nin vss nmos_lvt nfin=1  $ minimum, fast enough at 2 GHz
Nnd nin d vss vss nmos_lvt nfin=1  $ minimum, fast enough at 2 GHz

* Drive the output
Npo q m vdd vdd pmos_lvt nfin=2  $ drives the 2 fF output load
Nno q m vss vss nmos_lvt nfin=3  $ one fin more than the pullup to match the edges

* Hold the level while disabled
Npkq pkeep q vdd vdd pmos_lvt nfin=1  $ keeper, minimum because its stack is off while the latch passes data
Npke m enable pkeep vdd pmos_lvt nfin=1  $ keeper, minimum because its stack is off while the latch passes data
Nnke m enable_bar nkeep vss nmos_lvt nfin=1  $ keeper, minimum because its stack is off while the latch passes data
Nnkq nkeep q vss vss nmos_lvt nfin=1  $ keeper, minimum because its stack is off while the latch passes data

* Load every local net with wire
Cw_m m vss {cwire}
Cw_pin pin vss {cwire}
Cw_nin nin vss {cwire}
Cw_pkeep pkeep vss {cwire}
Cw_nkeep nkeep vss {cwire}

.ends demux_latch_out

.subckt demux d clk4 clk2 q0 q1 q2 q3 vdd vss

* Invert the clocks locally
Nmclk4bp clk4b clk4 vdd vdd pmos_lvt nfin=2  $ drives ten latch clock gates
Nmclk4bn clk4b clk4 vss vss nmos_lvt nfin=2  $ drives ten latch clock gates
Nmclk2bp clk2b clk2 vdd vdd pmos_lvt nfin=3  $ drives twenty latch clock gates
Nmclk2bn clk2b clk2 vss vss nmos_lvt nfin=3  $ drives twenty latch clock gates

* Sample even bits on the rising clk4 edge
* A master enabled by clk4b holds what it passed at the rising clk4 edge.
Xeven_master d clk4b clk4 even_mid vdd vss demux_latch
Xeven_slave even_mid clk4 clk4b even vdd vss demux_latch

* Sample odd bits on the falling clk4 edge and hold them to the rising edge
* Both 4 Gb/s streams then change together, which gives the 2 GHz stage a 250 ps window.
Xodd_master d clk4 clk4b odd_mid vdd vss demux_latch
Xodd_slave odd_mid clk4b clk4 odd_early vdd vss demux_latch
Xodd_align odd_early clk4 clk4b odd vdd vss demux_latch

* Split the even stream on the rising clk2 edge
Xeven_rise_master even clk2b clk2 even_rise_mid vdd vss demux_latch
Xeven_rise_slave even_rise_mid clk2 clk2b q3 vdd vss demux_latch_out

* Split the even stream on the falling clk2 edge and retime it to the rising edge
Xeven_fall_master even clk2 clk2b even_fall_mid vdd vss demux_latch
Xeven_fall_slave even_fall_mid clk2b clk2 even_fall vdd vss demux_latch
Xeven_fall_align even_fall clk2 clk2b q1 vdd vss demux_latch_out

* Split the odd stream on the rising clk2 edge
Xodd_rise_master odd clk2b clk2 odd_rise_mid vdd vss demux_latch
Xodd_rise_slave odd_rise_mid clk2 clk2b q2 vdd vss demux_latch_out

* Split the odd stream on the falling clk2 edge and retime it to the rising edge
Xodd_fall_master odd clk2 clk2b odd_fall_mid vdd vss demux_latch
Xodd_fall_slave odd_fall_mid clk2b clk2 odd_fall vdd vss demux_latch
Xodd_fall_align odd_fall clk2 clk2b q0 vdd vss demux_latch_out

* Load every local net with wire
Cw_clk4b clk4b vss {cwire}
Cw_clk2b clk2b vss {cwire}
Cw_even_mid even_mid vss {cwire}
Cw_even even vss {cwire}
Cw_odd_mid odd_mid vss {cwire}
Cw_odd_early odd_early vss {cwire}
Cw_odd odd vss {cwire}
Cw_even_rise_mid even_rise_mid vss {cwire}
Cw_even_fall_mid even_fall_mid vss {cwire}
Cw_even_fall even_fall vss {cwire}
Cw_odd_rise_mid odd_rise_mid vss {cwire}
Cw_odd_fall_mid odd_fall_mid vss {cwire}
Cw_odd_fall odd_fall vss {cwire}

.ends demux
