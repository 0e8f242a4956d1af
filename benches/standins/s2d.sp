* Behavioural single-ended to differential stage

.subckt s2d in ref outp outn ibias vdd vss

* Low-pass the reference
Rreference ref reference_low 15.9k
Creference reference_low vss 1p  $ 10 MHz

* Invert with a gain of 2.5
Bp p_drive vss V=0.5-1.25*V(in,reference_low)
Bn n_drive vss V=0.5+1.25*V(in,reference_low)
Rp p_drive outp 100
Cp outp vss 63.7f  $ 25 GHz
Rn n_drive outn 100
Cn outn vss 63.7f  $ 25 GHz

.ends s2d
