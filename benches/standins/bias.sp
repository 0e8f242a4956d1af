* Behavioural bias

.subckt bias iref nbias pbias vdd vss

* Take the reference current
Rreference iref vss 17.5k  $ 0.35 V at 20 uA

* Drive typical mirror gates
Bn nbias vss V=0.355
Bp pbias vss V=V(vdd,vss)-0.36

.ends bias
