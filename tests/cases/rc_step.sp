* RC step for the waveform reader test
V1 in 0 PULSE(0 1 0 1p 1p 1 2)
R1 in out 1k
C1 out 0 1p
.control
tran 10p 3n 0 10p
let vout = v(out)
let supply = i(v1)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata rc_step.dat vout supply
quit
.endc
.end
