* Behavioural SAR DAC

.subckt sar_dac code6 code5 code4 code3 code2 code1 code0 dither1 dither0 out iref vdd vss

* Take the reference current
Rreference iref vss 17.5k  $ 0.35 V at 20 uA

* Sum the weighted bits
Bout level vss V=0.5/128*(64*u(V(code6,vss)-0.5*V(vdd,vss))+32*u(V(code5,vss)-0.5*V(vdd,vss))
+ +16*u(V(code4,vss)-0.5*V(vdd,vss))+8*u(V(code3,vss)-0.5*V(vdd,vss))
+ +4*u(V(code2,vss)-0.5*V(vdd,vss))+2*u(V(code1,vss)-0.5*V(vdd,vss))+u(V(code0,vss)-0.5*V(vdd,vss))
+ +0.5*u(V(dither1,vss)-0.5*V(vdd,vss))+0.25*u(V(dither0,vss)-0.5*V(vdd,vss)))

* Settle within 1 ns
Rout level out 10k
Cout out vss 10f  $ 100 ps

.ends sar_dac
