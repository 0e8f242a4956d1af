* Clock buffers at 8, 4 and 2 GHz into their real loads

.param rscale=1 cscale=1 cwire=0.15f vsup=0.7
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../analog/clkbuf.sp
.include ../../analog/slicer.sp
.include ../../analog/demux.sp
.temp 25
.csparam vs={vsup}

* Supplies, one per buffer
Vdd8 vdd8 0 {vsup}
Vdd4 vdd4 0 {vsup}
Vdd2 vdd2 0 {vsup}
Vddload vdd_load 0 {vsup}

* Drive each buffer from a 50 ohm source
Vclk8 clk8_src 0 pulse(0 {vsup} 50p 10p 10p 52.5p 125p)
Vclk4 clk4_src 0 pulse(0 {vsup} 145p 10p 10p 115p 250p)
Vclk2 clk2_src 0 pulse(0 {vsup} 285p 10p 10p 240p 500p)
Rclk8 clk8_src clk8_in 50
Rclk4 clk4_src clk4_in 50
Rclk2 clk2_src clk2_in 50
Xclk8 clk8_in clk8 vdd8 0 clkbuf
Xclk4 clk4_in clk4 vdd4 0 clkbuf
Xclk2 clk2_in clk2 vdd2 0 clkbuf

* Load the 8 GHz buffer with a slicer, the others with one demultiplexer
Vinp inp 0 0.51
Vinn inn 0 0.49
Xslicer inp inn clk8 0 0 0 0 0 0 outp outn vdd_load 0 slicer
Cloadp outp 0 2f
Cloadn outn 0 2f
Vdata data 0 0
Xdemux data clk4 clk2 q0 q1 q2 q3 vdd_load 0 demux
Cq0 q0 0 2f
Cq1 q1 0 2f
Cq2 q2 0 2f
Cq3 q3 0 2f

.control
set num_threads=1
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
let half = vs/2
* Start from zero node voltages with uic, because the latch operating point at a
* balanced input does not converge.
echo clkbuf_tran: running 2.1 ns
tran 0.5p 2.1n 0 1p uic
let tend = time[length(time)-1]
print tend

* Measure duty cycle and delay of the 8 GHz buffer
meas tran tsrc when v(clk8_in)=$&half rise=8
let tstart = tsrc
meas tran trise when v(clk8)=$&half rise=1 td=$&tstart
meas tran tfall when v(clk8)=$&half fall=1 td=$&tstart
meas tran tnext when v(clk8)=$&half rise=2 td=$&tstart
let duty = (tfall - trise)/(tnext - trise)
let duty8_pct = 100*(duty - (duty gt 1)*1)
let delay8_ps = 1e12*(trise - tsrc)
let low = 0.2*vs
let high = 0.8*vs
meas tran tr20 when v(clk8)=$&low rise=1 td=$&tstart
meas tran tr80 when v(clk8)=$&high rise=1 td=$&tstart
let rise8_ps = 1e12*(tr80 - tr20)

* Average each buffer's supply over whole periods
meas tran i8 avg i(vdd8) from=1.1n to=2.1n
meas tran i4 avg i(vdd4) from=1.1n to=2.1n
meas tran i2 avg i(vdd2) from=1.1n to=2.1n
let power8_mw = -1e3*i8*vs
let power4_mw = -1e3*i4*vs
let power2_mw = -1e3*i2*vs
let power_six_mw = 2*(power8_mw + power4_mw + power2_mw)
print duty8_pct delay8_ps rise8_ps
print power8_mw power4_mw power2_mw power_six_mw
.endc

.end
