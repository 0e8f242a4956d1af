* Behavioural TIA

.subckt tia in out vdd vss size=1

* Hold the input at the trip point
Btrip trip vss V=0.35
Rinput in trip {50/size}  $ input pole near 14 GHz with the pad

* Transimpedance with one pole
Bgain gain vss V=0.35-400*V(in,trip)*({size})/50
Rpole gain pole 1k
Cpole pole vss 15.9f  $ 10 GHz
Bout out vss V=V(pole)

.ends tia
