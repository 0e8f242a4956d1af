* Demultiplexer behind slicer 0 with buffered clocks

.param rscale=1 cscale=1 cwire=0.15f vsup=0.7
.param vcm=0.5 d4=90p d2=210p
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../analog/slicer.sp
.include ../../analog/demux.sp
.include ../../analog/clkbuf.sp
.temp 25
.csparam vs={vsup}

* Supplies
Vddslicer vdd_slicer 0 {vsup}
Vdddemux vdd_demux 0 {vsup}
Vddclk vdd_clk 0 {vsup}

* Drive the three clock buffers from 50 ohm sources
* The clk4 and clk2 sources lead or lag the clk8 source by d4 and d2.
Vclk8 clk8_src 0 pulse(0 {vsup} 50p 10p 10p 52.5p 125p)
Vclk4 clk4_src 0 pulse(0 {vsup} {50p+d4} 10p 10p 115p 250p)
Vclk2 clk2_src 0 pulse(0 {vsup} {50p+d2} 10p 10p 240p 500p)
Rclk8 clk8_src clk8_in 50
Rclk4 clk4_src clk4_in 50
Rclk2 clk2_src clk2_in 50
Xclk8 clk8_in clk8 vdd_clk 0 clkbuf
Xclk4 clk4_in clk4 vdd_clk 0 clkbuf
Xclk2 clk2_in clk2 vdd_clk 0 clkbuf

* Send a PRBS7 segment, 20 mV at the slicer, flat across each sampling edge
Vinp inp_src 0 pwl(0p {vcm+0.010} 135p {vcm+0.010} 145p {vcm-0.010} 260p {vcm-0.010} 270p {vcm-0.010} 385p {vcm-0.010}
+ 395p {vcm-0.010} 510p {vcm-0.010} 520p {vcm-0.010} 635p {vcm-0.010} 645p {vcm-0.010} 760p {vcm-0.010}
+ 770p {vcm+0.010} 885p {vcm+0.010} 895p {vcm+0.010} 1010p {vcm+0.010} 1020p {vcm-0.010} 1135p {vcm-0.010}
+ 1145p {vcm-0.010} 1260p {vcm-0.010} 1270p {vcm-0.010} 1385p {vcm-0.010} 1395p {vcm-0.010} 1510p {vcm-0.010}
+ 1520p {vcm+0.010} 1635p {vcm+0.010} 1645p {vcm-0.010} 1760p {vcm-0.010} 1770p {vcm+0.010} 1885p {vcm+0.010}
+ 1895p {vcm-0.010} 2010p {vcm-0.010} 2020p {vcm-0.010} 2135p {vcm-0.010} 2145p {vcm-0.010} 2260p {vcm-0.010}
+ 2270p {vcm+0.010} 2385p {vcm+0.010} 2395p {vcm+0.010} 2510p {vcm+0.010} 2520p {vcm+0.010} 2635p {vcm+0.010}
+ 2645p {vcm+0.010} 2760p {vcm+0.010} 2770p {vcm-0.010} 2885p {vcm-0.010} 2895p {vcm-0.010} 3010p {vcm-0.010}
+ 3020p {vcm+0.010} 3135p {vcm+0.010} 3145p {vcm-0.010} 3260p {vcm-0.010} 3270p {vcm-0.010} 3385p {vcm-0.010}
+ 3395p {vcm-0.010} 3510p {vcm-0.010} 3520p {vcm+0.010} 3635p {vcm+0.010} 3645p {vcm-0.010} 3760p {vcm-0.010}
+ 3770p {vcm+0.010} 3885p {vcm+0.010} 3895p {vcm+0.010})
Vinn inn_src 0 pwl(0p {vcm-0.010} 135p {vcm-0.010} 145p {vcm+0.010} 260p {vcm+0.010} 270p {vcm+0.010} 385p {vcm+0.010}
+ 395p {vcm+0.010} 510p {vcm+0.010} 520p {vcm+0.010} 635p {vcm+0.010} 645p {vcm+0.010} 760p {vcm+0.010}
+ 770p {vcm-0.010} 885p {vcm-0.010} 895p {vcm-0.010} 1010p {vcm-0.010} 1020p {vcm+0.010} 1135p {vcm+0.010}
+ 1145p {vcm+0.010} 1260p {vcm+0.010} 1270p {vcm+0.010} 1385p {vcm+0.010} 1395p {vcm+0.010} 1510p {vcm+0.010}
+ 1520p {vcm-0.010} 1635p {vcm-0.010} 1645p {vcm+0.010} 1760p {vcm+0.010} 1770p {vcm-0.010} 1885p {vcm-0.010}
+ 1895p {vcm+0.010} 2010p {vcm+0.010} 2020p {vcm+0.010} 2135p {vcm+0.010} 2145p {vcm+0.010} 2260p {vcm+0.010}
+ 2270p {vcm-0.010} 2385p {vcm-0.010} 2395p {vcm-0.010} 2510p {vcm-0.010} 2520p {vcm-0.010} 2635p {vcm-0.010}
+ 2645p {vcm-0.010} 2760p {vcm-0.010} 2770p {vcm+0.010} 2885p {vcm+0.010} 2895p {vcm+0.010} 3010p {vcm+0.010}
+ 3020p {vcm-0.010} 3135p {vcm-0.010} 3145p {vcm+0.010} 3260p {vcm+0.010} 3270p {vcm+0.010} 3385p {vcm+0.010}
+ 3395p {vcm+0.010} 3510p {vcm+0.010} 3520p {vcm-0.010} 3635p {vcm-0.010} 3645p {vcm+0.010} 3760p {vcm+0.010}
+ 3770p {vcm-0.010} 3885p {vcm-0.010} 3895p {vcm-0.010})
Rinp inp_src inp 300
Rinn inn_src inn 300

* Slice with no trim
Xslicer inp inn clk8 0 0 0 0 0 0 d d_bar vdd_slicer 0 slicer
Cd_bar d_bar 0 2f

Xdemux d clk4 clk2 q0 q1 q2 q3 vdd_demux 0 demux

* Load each output with the deserialiser input and wire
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
echo demux_tran: running 2.45 ns at the chosen clock phases
tran 0.5p 2.45n 0 1p uic
let tend = time[length(time)-1]
print tend

* Compare three 4-bit words with the sent bits five to sixteen
* The words come at the third, fourth and fifth rising clk2 edge. A level that
* cannot be measured stays at -1 and counts as an error.
compose expect values 0 1 1 0 0 0 0 1 0 1 0 0
let errors = 0
let word = 0
foreach edge 3 4 5
  meas tran tword when v(clk2)=$&half rise=$edge
  let tsample = tword + 100p
  let level0 = -1
  let level1 = -1
  let level2 = -1
  let level3 = -1
  meas tran level0 find v(q0) at=$&tsample
  meas tran level1 find v(q1) at=$&tsample
  meas tran level2 find v(q2) at=$&tsample
  meas tran level3 find v(q3) at=$&tsample
  let errors = errors + abs((level0 gt half) - expect[4*word])
  let errors = errors + abs((level1 gt half) - expect[4*word+1])
  let errors = errors + abs((level2 gt half) - expect[4*word+2])
  let errors = errors + abs((level3 gt half) - expect[4*word+3])
  let errors = errors + (level0 lt 0) + (level1 lt 0) + (level2 lt 0) + (level3 lt 0)
  let word = word + 1
end

* Time the outputs after the fourth clk2 edge, where q1 q2 q3 change
meas tran tedge when v(clk2)=$&half rise=4
let tstart = tedge
meas tran tq1 when v(q1)=$&half cross=1 td=$&tstart
meas tran tq2 when v(q2)=$&half cross=1 td=$&tstart
meas tran tq3 when v(q3)=$&half cross=1 td=$&tstart
let q_delay_ps = 1e12*(max(max(tq1, tq2), tq3) - tedge)
let q_skew_ps = 1e12*(max(max(tq1, tq2), tq3) - min(min(tq1, tq2), tq3))

* Find the slicer clock to output delay from one data edge
meas tran tclk8 when v(clk8)=$&half rise=2
let tref = tclk8
meas tran tdata when v(d)=$&half cross=1 td=$&tref
let periods8 = floor((tdata - tclk8)/125p)
let slicer_tcq_ps = 1e12*(tdata - tclk8 - 125p*periods8)

* Place the clk4 edges inside the slicer output bit
meas tran tclk4 when v(clk4)=$&half rise=2
let offset4 = tclk4 - tclk8 - slicer_tcq_ps*1p
let phase4 = offset4 - 125p*floor(offset4/125p)
let stage1_setup_ps = 1e12*phase4
let stage1_hold_ps = 1e12*(125p - phase4)

* Place the clk2 edges inside the 4 Gb/s streams
let tref4 = tclk4
meas tran teven when v(xdemux.even)=$&half cross=1 td=$&tref4
meas tran todd when v(xdemux.odd)=$&half cross=1 td=$&tref4
let even_delay = teven - tclk4 - 250p*floor((teven - tclk4)/250p)
let odd_delay = todd - tclk4 - 250p*floor((todd - tclk4)/250p)
meas tran tclk2 when v(clk2)=$&half rise=2
let offset_early = tclk2 - tclk4 - max(even_delay, odd_delay)
let offset_late = tclk2 - tclk4 - min(even_delay, odd_delay)
let stage2_setup_ps = 1e12*(offset_early - 250p*floor(offset_early/250p))
let stage2_hold_ps = 1e12*(250p - (offset_late - 250p*floor(offset_late/250p)))

* Average the demultiplexer supply over the compared words
meas tran idemux avg i(vdddemux) from=1.2n to=2.45n
let power_mw = -1e3*idemux*vs
let bit_errors = errors
print bit_errors
print q_delay_ps q_skew_ps slicer_tcq_ps
print stage1_setup_ps stage1_hold_ps stage2_setup_ps stage2_hold_ps power_mw
.endc

.end
