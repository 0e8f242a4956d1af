* Behavioural limiting amplifier

.subckt la inp inn zero outp outn ibias vdd vss

* Limit to 250 mV peak to peak
Blimit limit vss V=0.125*tanh(9*V(inp,inn)/0.125)*(1-V(zero,vss)/V(vdd,vss))
Rfirst limit first 1k
Cfirst first vss 7.96f  $ 20 GHz

* Drive the outputs with a second pole
Bp p_drive vss V=0.5+0.5*V(first)
Bn n_drive vss V=0.5-0.5*V(first)
Rp p_drive outp 100
Cp outp vss 79.6f  $ 20 GHz
Rn n_drive outn 100
Cn outn vss 79.6f  $ 20 GHz

.ends la
