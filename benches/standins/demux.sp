* Behavioural demultiplexer

.subckt demux d clk4 clk2 q0 q1 q2 q3 vdd vss

* Split at 4 GHz
Xfirst d clk4 first vdd vss demux_flop edge=1
Xsecond d clk4 second vdd vss demux_flop edge=0

* Hold the earlier pair
Xfirst_early first clk2 first_early vdd vss demux_flop edge=0
Xsecond_early second clk2 second_early vdd vss demux_flop edge=0

* Retime all four
Xq0 first_early clk2 q0 vdd vss demux_flop edge=1
Xq1 second_early clk2 q1 vdd vss demux_flop edge=1
Xq2 first clk2 q2 vdd vss demux_flop edge=1
Xq3 second clk2 q3 vdd vss demux_flop edge=1

.ends demux

* Behavioural flip-flop

.subckt demux_flop d clk q vdd vss edge=1

* Track and hold
Bmaster vss master I=10m*(V(d,vss)-V(master))*0.5*(1-({2*edge-1})*tanh((V(clk,vss)-0.5*V(vdd,vss))/20m))
Cmaster master vss 10f
Rleak_master master vss 1g  $ DC path while the clock holds
Bslave vss slave I=10m*(V(master)-V(slave))*0.5*(1+({2*edge-1})*tanh((V(clk,vss)-0.5*V(vdd,vss))/20m))
Cslave slave vss 10f
Rleak_slave slave vss 1g  $ DC path while the clock holds

* Drive the output
Bq q_drive vss V=V(vdd,vss)*0.5*(1+tanh((V(slave)-0.5*V(vdd,vss))/20m))
Rq q_drive q 1k
Cq q vss 10f

.ends demux_flop
