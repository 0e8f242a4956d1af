* Behavioural clock buffer

.subckt clkbuf in out vdd vss

* Load the source line
Cinput in vss 1f

* Square up
Bdrive drive vss V=V(vdd,vss)*0.5*(1+tanh((V(in,vss)-0.5*V(vdd,vss))/30m))
Rdrive drive out 500
Cdrive out vss 10f  $ 5 ps

.ends clkbuf
