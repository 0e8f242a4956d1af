* Behavioural slicer

.subckt slicer inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss

* Decode the trim
Btrim offset vss V=2.8m*(-32*u(V(trim5,vss)-0.5*V(vdd,vss))+16*u(V(trim4,vss)-0.5*V(vdd,vss))
+ +8*u(V(trim3,vss)-0.5*V(vdd,vss))+4*u(V(trim2,vss)-0.5*V(vdd,vss))
+ +2*u(V(trim1,vss)-0.5*V(vdd,vss))+u(V(trim0,vss)-0.5*V(vdd,vss)))

* Decide
Bdecide decision vss V=V(vdd,vss)*0.5*(1+tanh((V(inp,inn)+V(offset))/1m))

* Hold the decision of the rising edge
Bmaster vss master I=10m*(V(decision)-V(master))*0.5*(1-tanh((V(clk,vss)-0.5*V(vdd,vss))/20m))
Cmaster master vss 10f
Rleak_master master vss 1g  $ DC path while the clock holds
Bslave vss slave I=10m*(V(master)-V(slave))*0.5*(1+tanh((V(clk,vss)-0.5*V(vdd,vss))/20m))
Cslave slave vss 10f
Rleak_slave slave vss 1g  $ DC path while the clock holds

* Drive the outputs
Bp p_drive vss V=V(vdd,vss)*0.5*(1+tanh((V(slave)-0.5*V(vdd,vss))/20m))
Bn n_drive vss V=V(vdd,vss)-V(p_drive)
Rp p_drive outp 1k
Cp outp vss 15f  $ resolves in about 20 ps
Rn n_drive outn 1k
Cn outn vss 15f  $ resolves in about 20 ps

.ends slicer
