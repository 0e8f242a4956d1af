* Behavioural offset loop

.subckt dcoc sense_p sense_n zero trim5 trim4 trim3 trim2 trim1 trim0 sink lpf ibias vdd vss

* Decode the trim
Btrim offset vss V=2.8m*(-32*u(V(trim5,vss)-0.5*V(vdd,vss))+16*u(V(trim4,vss)-0.5*V(vdd,vss))
+ +8*u(V(trim3,vss)-0.5*V(vdd,vss))+4*u(V(trim2,vss)-0.5*V(vdd,vss))
+ +2*u(V(trim1,vss)-0.5*V(vdd,vss))+u(V(trim0,vss)-0.5*V(vdd,vss)))

* Integrate the differential offset
Bintegrate vss lpf I=3.9u*(V(sense_p,sense_n)+V(offset))  $ 1 MHz crossover
Cintegrate lpf vss 1p
Rleak lpf vss 1g  $ finite DC gain so that the operating point exists

* Sink 400 uA per volt of lpf
Bsink sink vss I=max(V(lpf,vss)-0.1,0)/2.5k

.ends dcoc
