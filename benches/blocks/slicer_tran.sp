* Slicer trim, resolve time and power

.param rscale=1 cscale=1 cwire=0.15f vsup=0.7
.param vcm=0.5 vdiff=1m
.param ramp_lo=0 ramp_hi=0 ramp_time=8n
.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../analog/slicer.sp
.include ../../analog/clkbuf.sp
.temp 25
.csparam vs={vsup}

* Supplies
Vdd vdd 0 {vsup}
Vddclk vddclk 0 {vsup}

* Drive the clock buffer from a 50 ohm source at 8 GHz
Vclk clk_src 0 pulse(0 {vsup} 50p 10p 10p 52.5p 125p)
Rclk clk_src clk_in 50
Xclkbuf clk_in clk vddclk 0 clkbuf

* Alternate the input sign every clock, flat across each sampling edge
* Add a slow ramp for the threshold runs
Vpatp pat_p 0 pwl(0 {vcm} 130p {vcm} 150p {vcm+vdiff/2} 255p {vcm+vdiff/2} 275p {vcm-vdiff/2} 380p {vcm-vdiff/2} 400p {vcm+vdiff/2} r=150p)
Vpatn pat_n 0 pwl(0 {vcm} 130p {vcm} 150p {vcm-vdiff/2} 255p {vcm-vdiff/2} 275p {vcm+vdiff/2} 380p {vcm+vdiff/2} 400p {vcm-vdiff/2} r=150p)
Vrampp inp_src pat_p pwl(0 {ramp_lo/2} 300p {ramp_lo/2} {300p+ramp_time} {ramp_hi/2})
Vrampn inn_src pat_n pwl(0 {-ramp_lo/2} 300p {-ramp_lo/2} {300p+ramp_time} {-ramp_hi/2})

* Source resistance of the limiting amplifier output
Rinp inp_src inp 300
Rinn inn_src inn 300

* Set the trim code
Vtrim5 trim5 0 {vsup*b5}
Vtrim4 trim4 0 {vsup*b4}
Vtrim3 trim3 0 {vsup*b3}
Vtrim2 trim2 0 {vsup*b2}
Vtrim1 trim1 0 {vsup*b1}
Vtrim0 trim0 0 {vsup*b0}

Xslicer inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd 0 slicer

* Load with one demux input and wire
Cloadp outp 0 2f
Cloadn outn 0 2f

.control
set num_threads=1
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
let half = vs/2
echo slicer_tran: supply $&vs V

* Measure resolve time and power with 1 mV alternating every clock
* The slicer output toggles each clock, which is its highest power.
* Start from zero node voltages with uic, because the latch operating point at a
* balanced input does not converge.
echo slicer_tran: resolve time at 1 mV
tran 0.5p 2.1n 0 1p uic
meas tran tclk_a when v(clk)=$&half rise=10
meas tran tclk_b when v(clk)=$&half rise=11
let ta = tclk_a
let tb = tclk_b
meas tran tout_a when v(outp)=$&half cross=1 td=$&ta
meas tran tout_b when v(outp)=$&half cross=1 td=$&tb
meas tran ivdd avg i(vdd) from=0.6n to=2.1n
meas tran tend_resolve find time at=2.1n
let resolve_ps = 1e12*max(tout_a-tclk_a, tout_b-tclk_b)
let power_mw = -1e3*ivdd*vs
print resolve_ps power_mw
set resolve = "$&resolve_ps"
set power = "$&power_mw"

* Measure clock to output at 50 mV
echo slicer_tran: clock to output at 50 mV
alterparam vdiff=50m
reset
tran 0.5p 2.1n 0 1p uic
meas tran tclk_c when v(clk)=$&half rise=10
let tc = tclk_c
meas tran tout_c when v(outp)=$&half cross=1 td=$&tc
let tcq_ps = 1e12*(tout_c-tclk_c)
print tcq_ps
set tcq = "$&tcq_ps"

* Find the threshold at each code from a slow ramp
* One decision per clock, so the window over the ramp's clocks sets the resolution.
alterparam vdiff=0

* Ramp across the threshold at code 0
echo slicer_tran: threshold at code 0
alterparam b5=0
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
alterparam ramp_lo=-4.00m
alterparam ramp_hi=4.00m
alterparam ramp_time=4n
reset
tran 0.5p 4.4n 0 1p uic
meas tran tflip when v(outp)=$&half rise=1 from=0.35n
meas tran tend_code0 find time at=4.4n
let thr = -4.00m + 8.00m*(tflip - 0.36n)/4n
set thr_code0 = "$&thr"

* Ramp across the threshold at code 1
echo slicer_tran: threshold at code 1
alterparam b5=0
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=1
alterparam ramp_lo=-6.65m
alterparam ramp_hi=1.35m
alterparam ramp_time=4n
reset
tran 0.5p 4.4n 0 1p uic
meas tran tflip when v(outp)=$&half rise=1 from=0.35n
meas tran tend_plus1 find time at=4.4n
let thr = -6.65m + 8.00m*(tflip - 0.36n)/4n
set thr_plus1 = "$&thr"

* Ramp across the threshold at code -1
echo slicer_tran: threshold at code -1
alterparam b5=1
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
alterparam ramp_lo=-1.35m
alterparam ramp_hi=6.65m
alterparam ramp_time=4n
reset
tran 0.5p 4.4n 0 1p uic
meas tran tflip when v(outp)=$&half rise=1 from=0.35n
meas tran tend_minus1 find time at=4.4n
let thr = -1.35m + 8.00m*(tflip - 0.36n)/4n
set thr_minus1 = "$&thr"

* Ramp across the threshold at code 31
echo slicer_tran: threshold at code 31
alterparam b5=0
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
alterparam ramp_lo=-100.15m
alterparam ramp_hi=-64.15m
alterparam ramp_time=10n
reset
tran 0.5p 10.4n 0 1p uic
meas tran tflip when v(outp)=$&half rise=1 from=0.35n
meas tran tend_top find time at=10.4n
let thr = -100.15m + 36.00m*(tflip - 0.36n)/10n
set thr_top = "$&thr"

* Ramp across the threshold at code -32
echo slicer_tran: threshold at code -32
alterparam b5=1
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
alterparam ramp_lo=66.80m
alterparam ramp_hi=102.80m
alterparam ramp_time=10n
reset
tran 0.5p 10.4n 0 1p uic
meas tran tflip when v(outp)=$&half rise=1 from=0.35n
meas tran tend_bottom find time at=10.4n
let thr = 66.80m + 36.00m*(tflip - 0.36n)/10n
set thr_bottom = "$&thr"

* Ramp across the threshold at code 30
echo slicer_tran: threshold at code 30
alterparam b5=0
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=0
alterparam ramp_lo=-97.50m
alterparam ramp_hi=-61.50m
alterparam ramp_time=10n
reset
tran 0.5p 10.4n 0 1p uic
meas tran tflip when v(outp)=$&half rise=1 from=0.35n
meas tran tend_below_top find time at=10.4n
let thr = -97.50m + 36.00m*(tflip - 0.36n)/10n
set thr_below_top = "$&thr"

* Ramp across the threshold at code -31
echo slicer_tran: threshold at code -31
alterparam b5=1
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=1
alterparam ramp_lo=64.15m
alterparam ramp_hi=100.15m
alterparam ramp_time=10n
reset
tran 0.5p 10.4n 0 1p uic
meas tran tflip when v(outp)=$&half rise=1 from=0.35n
meas tran tend_above_bottom find time at=10.4n
let thr = 64.15m + 36.00m*(tflip - 0.36n)/10n
set thr_above_bottom = "$&thr"

* Report the largest step at zero and at both ends, the mean step and the range
let thr0 = $thr_code0
let step_zero = max(abs($thr_plus1 - thr0), abs($thr_minus1 - thr0))
let step_ends = max(abs($thr_top - $thr_below_top), abs($thr_bottom - $thr_above_bottom))
let trim_step_mv = 1e3*max(step_zero, step_ends)
let trim_step_zero_mv = 1e3*step_zero
let trim_step_mean_mv = 1e3*($thr_bottom - $thr_top)/63
let trim_range_mv = 1e3*min(abs($thr_top), abs($thr_bottom))
let threshold_code0_mv = 1e3*thr0
print trim_step_mv trim_step_zero_mv trim_step_mean_mv trim_range_mv threshold_code0_mv
let resolve_ps = $resolve
let tcq_ps = $tcq
let power_mw = $power
print resolve_ps tcq_ps power_mw
.endc

.end
