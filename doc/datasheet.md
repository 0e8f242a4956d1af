# Receive lane datasheet

The lane receives 16 Gb/s NRZ from a silicon APD at its pad and hands eight 2 Gb/s streams to the logic,
which assembles the 32-bit word at 500 MHz. All figures here are from schematic transistors on ASAP7 in
ngspice 45, with ideal passives at their corner spread and 0.15 fF of wire load on every local net. No
layout exists yet. Each figure names the run that made it (bench, corner and commit). The runs were made on
2026-12-20 and 2026-12-21 from committed netlists or from the working state after the named commit. Where a
figure comes from a run made before a change that can move it, the table says so.

## Operation

The APD current enters the shunt-feedback TIA (490 Ω feedback) at the pad. A quarter-size replica TIA with no
input current gives the trip point, which the S2D low-passes below 2 MHz and subtracts from the TIA output.
The CTLE restores the high frequencies lost to the APD pole and the pad, with its zero set by a two-bit code
that training chooses, and the two-stage LA drives both StrongARM slicers. The slicers sample on the two
phases of the 8 GHz clock, and each feeds a 1:4 demultiplexer whose four outputs change together on the
rising edge of its 2 GHz clock.

The offset loop integrates the LA output's differential DC and sinks the average photocurrent at the pad, so
the TIA output sits at the replica's trip point. The integrator (20 pF, a 10 µA second stage) drives a
degenerated branch whose load is copied into the sink at half the branch current and into `lpf`. `lpf` is
therefore a linear measure of the sink current and zero at zero current. The front-end trim (`fetrim`)
sources or sinks current at the replica input, which moves the replica's output and with it the sink
current that balances the loop, so a front-end offset of either sign is corrected. The bias search reads
`lpf` through the 7-bit SAR monitor (the string and its three-stage comparator `sarcmp`), sums four dithered
conversions a code and raises the APD bias code until the second difference of the readings reaches the
register limit, which places the avalanche gain near its noise optimum.

While `zero` is asserted, the second LA stage turns off its tail and load sources and resistor dividers
hold both shorted outputs at 5/7 of the supply. No transistor current then carries its mismatch across the
short, so the slicers and the integrator are trimmed against microvolts rather than millivolts.

## Training

Training starts when bit 8 of CONTROL is written and runs these steps in the order of the table, each with
its own time-out and flag. The CTLE step counts errors of the PRBS checker, so CONTROL bit 2 must be set and
the far end must send the pattern that CONTROL bit 1 selects.

| Step | State | What it does |
|---|---|---|
| `dcoc` trim | 1 | With `zero` asserted, a binary search on the sign of the `lpf` drift between two readings sets TRIM_DCOC |
| Front-end trim | 7 | With `zero` released and the bias at code 0, a binary search on the reading against FRONT_TARGET sets TRIM_FRONT, so the reading ends less than one step below 6 LSB |
| Slicer 0 and slicer 1 trims | 2, 3 | With `zero` asserted, a binary search on the ones count of each slicer's bits sets its trim |
| Bias search | 4 | Hill-climb on the second difference of `lpf` readings (four dithered conversions a code), ending in WAIT or parked with a flag (halted, state 6) |
| CTLE zero | 8 | Lowers the bias in 8-code steps while the written code stays error-free 16 trims either side of the slicer 0 trim, then counts checker errors on slicer A's bits over the trim range at each of the four codes and loads the code with the widest error-free run into CTLE_ZERO, ending locked (state 5) |

The front-end trim is made at bias code 0, the smallest photocurrent that a search can reach, so no later
reading falls below the trimmed level. The CTLE step follows the search because it needs the data path at
its working gain with the checker locked, and it compares the codes at a lowered bias because at the
searched bias every code clears the whole trim range. The written code is kept on a tie, the bias returns to
the searched code when the step ends, and CONTROL bit 3 skips the step and keeps the written code. A
training trace from the model bench at typical is in `training_tt.png`
(`signoff sim signoff/lane.toml model --corner tt`).

## Lane ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `pad` | in | 0.33 to 0.35 V | APD anode, photocurrent into the pin |
| `clk8_in`, `clk8b_in` | in | CMOS | 8 GHz clocks at 0° and 180° for slicers A and B |
| `clk4a_in`, `clk2a_in` | in | CMOS | 4 GHz and 2 GHz clocks of demux A |
| `clk4b_in`, `clk2b_in` | in | CMOS | 4 GHz and 2 GHz clocks of demux B |
| `iref` | in | 20 µA | Reference current into the bias block |
| `z1`, `z0` | in | CMOS | CTLE zero, 00 highest and 11 lowest, reset 01 |
| `zero` | in | CMOS | Turns the LA's second stage into a resistor-held short for offset trimming |
| `dcoc_trim5` to `dcoc_trim0` | in | CMOS | Integrator offset trim, two's complement |
| `fe_trim6` to `fe_trim0` | in | CMOS | Front-end offset trim on the replica input, two's complement, a positive code raises the sink current |
| `slice_a_trim5` to `slice_a_trim0`, `slice_b_trim5` to `slice_b_trim0` | in | CMOS | Slicer offset trims, two's complement |
| `sar_clk_in` | in | CMOS | SAR comparator clock at 500 MHz, firing on its rising edge |
| `sar_code6` to `sar_code0`, `sar_dither1`, `sar_dither0` | in | CMOS | SAR string code and quarter-LSB dither from `rx_sar` |
| `sar_cmp` | out | CMOS | SAR decision, high when `lpf` is above the string |
| `qa0` to `qa3`, `qb0` to `qb3` | out | CMOS | Demux outputs at 2 Gb/s, `qa0` earliest, A even bits and B odd bits |
| `vdd_tia`, `vdd_s2d`, `vdd_ctle`, `vdd_la`, `vdd_dcoc`, `vdd_slicer`, `vdd_demux`, `vdd_clk`, `vdd_bias`, `vdd_sar` | supply | 0.7 V | One supply a block group |

In transmission order a 2 GHz cycle carries `qa0`, `qb0`, `qa1`, `qb1`, `qa2`, `qb2`, `qa3`, `qb3`. The logic
captures the demux outputs on the falling edge of its 2 GHz clock.

## Lane figures

The `lane` bench first runs the model's block runs and the RTL training on them at its own corner, and then
drives PRBS7 at 6 dB extinction (16.7 and 66.7 µA, 15 ps edges) through the APD pole at 3.5 GHz, the 80 fF
junction and the pad into the transistor lane at the codes that training found. It starts from the closed
loop's operating point at the 41.7 µA average, compares 128 bits after a 32-bit preamble at the demux outputs
and measures the eye at the slicer input over the same bits. The clock sources run through 50 Ω with 10 ps
edges, the SAR comparator is clocked at 500 MHz with its code held two taps below `lpf`, and the data phase
is set so that the slicer clocks sit at the eye centre, because clock recovery is not part of this lane.
A 0 V meter in each instance's supply gives the energy of every block, and the LA output levels are read at
the eye centre.

`make wire2x` runs the bench at every corner at 1x and 2x wire load
(`signoff sim signoff/lane.toml lane --corner CORNER --at cwire=...`), each run with its own block runs and
training. Its report, `doc/wire2x.md`, holds the eye, error and model figures and the energy of every block
at 1x and 2x with the commit of each run, and `make wire2x_blocks` doubles the load one block at a time.
The runs on the merged design were still running when this page was written, so the table below gives the
last complete lane runs at every corner. They were made before the 490 Ω TIA feedback (cc2cb6b), the `dcoc`
changes (111bc4e, 0e9eaf2, b223e3c), the resistor-held LA zeroing (d0bd352), the three-stage SAR
comparator (91e65bf) and the CTLE step (44a87fa), each of which can move them. At slow that run found bias
code 252, `dcoc` trim -1, front-end trim 1, slicer trims -1 and -1, and it ran at the reset CTLE code 01.

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Bit errors in bits compared | 0 in 128 | 0 in 128 | 0 in 128 | 0 in at least 127 |
| Eye width at the slicer input | 0.892 UI | 0.864 UI | 0.948 UI | at least 0.55 UI |
| Eye height at the slicer input | 368.9 mV | 284.2 mV | 339.2 mV | at least 60 mV |
| Model eye height against the lane | 0.14 % | 1.6 % | 0.15 % | within 20 % |
| Peak-to-peak `lpf` over the compared bits | 0.0053 LSB | 0.0009 LSB | 0.0126 LSB | at most 0.1 LSB |
| Energy per bit | 0.246 pJ/b | 0.200 pJ/b | 0.314 pJ/b | at most 0.6 pJ/b at typical (stretch) |
| Eye width and height with every wire load doubled | | 0.864 UI, 288.2 mV | | |
| Run | sign-off run, commit 9def115 | the same | the same | |

Two later runs bracket the changes. At typical, with the resistor-held LA zeroing in the working state after
commit a9f371a, the bench gave 0 errors in 128 bits, 0.892 UI, 369 mV, 0.18 % of model agreement,
0.2457 pJ/b and 0.0053 LSB of `lpf` ripple. At slow, at the CTLE code 11 that training found on the model
(recorded at commit 3aa01a5), it gave 0 errors in 128 bits, 0.724 UI and 272.3 mV (279.2 mV with twice the
wire load), so at slow that code narrows the eye and lowers it.

The eye at slow is in `eye_slow.png`, made by `python3 scripts/plot_eye.py RUN doc/eye_slow.png` from the
slow run folder of the sign-off run at commit 9def115, and the model's eye at slow in `model_eye_slow.png`.
The eye is limited by the LA, so its height at each corner is close to the LA's limited swing.

## Power

`doc/wire2x.md` gives the energy per bit of every block at 1x and 2x wire load at each corner: the TIA,
the replica, `fetrim`, S2D, CTLE, LA, `dcoc` with its sunk current, both slicers and demuxes, the six
clock buffers and that of the SAR comparator, the SAR string and comparator, the bias and its reference
current. The sum of the blocks is checked there against the supply sources. The block groups below are
from the slow lane run of the sign-off run at commit 9def115, averaged over the compared bits, before the
`dcoc` power change (0e9eaf2) and the SAR comparator's third stage (91e65bf, 20 µA more).

| Block group | Power |
|---|---|
| TIA and replica, front-end trim | 0.829 mW |
| S2D | 0.505 mW |
| CTLE | 0.719 mW |
| LA | 0.872 mW |
| DCOC, besides the sunk current | 0.043 mW |
| Slicers | 0.065 mW |
| Demuxes | 0.022 mW |
| Clock buffers | 0.043 mW |
| Bias | 0.020 mW |
| SAR monitor (string, comparator and its clock buffer) | 0.083 mW |
| Total | 3.201 mW, 0.200 pJ/b |

## Model figures

From `signoff sim signoff/lane.toml model --corner CORNER` at commit fc2367e, the merged design. Every rate
is an estimate over the 127-bit PRBS7 pattern from Gaussian tails per bit, with the chain's input noise,
shot noise with excess noise at the searched gain, the slicer noise measured in the block runs, the nominal
trim residuals and 0.01 UI rms of jitter. The search and CTLE figures come from the RTL training on the
model over 20 noise seeds at -20 dBm, and the rates are taken at the CTLE code that most seeds chose.

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Input noise to 16 GHz, TIA, S2D and the `dcoc` sink at its -20 dBm current (113 to 115 µA) | 1.52 µA | 1.54 µA | 1.57 µA | |
| Input noise of the whole chain at the slicer, referred to the pad | 4.44 µA | 3.64 µA | 4.32 µA | |
| Chain gain, pad to slicer input | 10.56 kΩ | 8.31 kΩ | 9.09 kΩ | |
| Slicer decision noise | 3.73 mV | 4.52 mV | 3.52 mV | |
| SAR comparator threshold and noise, no mismatch | +0.009, 0.75 mV | +0.014, 1.27 mV | -0.007, 0.75 mV | |
| Code of M_opt at -20 dBm | 250.9 | 251.0 | 251.1 | |
| Searched code of the worst seed | 252 | 252 | 253 | |
| Searched code from the code nearest M_opt | 1 | 1 | 2 | at most 2 |
| Search time, worst seed | 235.1 µs | 235.1 µs | 238.3 µs | at most 500 µs |
| Sensitivity at an estimated 1e-12 | -22.37 dBm | -22.27 dBm | -22.79 dBm | at most -20 dBm (-22 stretch) |
| Timing margin at -17 dBm and an estimated 1e-12 | 0.563 UI | 0.469 UI | 0.672 UI | at least 0.25 UI |
| Noiseless eye height at the slicer input, trained code | 441.6 mV | 327.9 mV | 413.9 mV | |
| CPU time of the run, block runs | 898 s, 426 s | 857 s, 372 s | 941 s, 475 s | |

The CTLE step's figures at each code are below. The margin is the mean over the 20 seeds of the error-free
run of slicer A's trim, in trim codes, at the bias where the step compares. The eye is the model's noiseless
eye at the searched bias.

| CTLE code | Figure | Typical | Slow | Fast |
|---|---|---|---|---|
| 00 | Boost at 8 GHz, margin, eye | 8.34 dB, 13.8, 429.1 mV | 5.73 dB, 21.8, 322.9 mV | 6.78 dB, 13.1, 385.4 mV |
| 01 | Boost at 8 GHz, margin, eye | 10.11 dB, 26.4, 434.8 mV | 6.51 dB, 30.7, 329.8 mV | 9.26 dB, 25.0, 407.5 mV |
| 10 | Boost at 8 GHz, margin, eye | 11.25 dB, 27.7, 437.0 mV | 7.04 dB, 33.2, 327.9 mV | 10.99 dB, 32.8, 409.3 mV |
| 11 | Boost at 8 GHz, margin, eye | 11.89 dB, 34.4, 441.6 mV | 7.32 dB, 36.3, 326.0 mV | 12.08 dB, 35.5, 413.9 mV |
| | Code most seeds chose | 11 (14 of 20) | 10 (9 of 20, 9 more chose 11) | 11 (15 of 20) |
| | Code with the highest eye | 11 | 01 | 11 |
| | Eye of the chosen code below the highest | 0 % | 0.58 % | 0 % |

Each trial counts 32 words, so the edges of an error-free run move by a few trim codes from one seed to the
next, and codes 10 and 11 lie within that spread. The model's noise at the slicer is taken from the noise run
at code 01 for every code, so it leans toward the most boost.

## Mismatch benches

Each draws 15 mV of threshold sigma for every transistor, each instance its own draw, over seeds 1 to 20.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| Front-end seeds left unbalanced after training | 0 | 0 | 0 | 0 | `balance` |
| Largest LA offset after training, 5 and 300 µA | 1.28 mV | 2.57 mV | 1.50 mV | at most 10 mV | `balance` |
| Lowest `lpf` at 5 µA after training | 4.98 LSB | 5.23 LSB | 4.99 LSB | at least 4 LSB | `balance` |
| Front-end trim codes used, and the offset sigma at the pad | -10 to 25, 22.5 µA | -11 to 22, 15.8 µA | -19 to 30, 39.4 µA | | `balance` |
| `dcoc` trim codes used | -12 to 21 | -13 to 19 | -15 to 21 | | `balance` |
| LA output residual while zeroed, worst seed | 0.069 mV | 0.229 mV | 25.6 mV | | `balance` |
| Run of the `balance` rows | commit 44a87fa | commit b223e3c, 830 s of CPU | sign-off run, commit 9def115 | | |
| Slicer offset before and after trim, worst of 40 slicers | 65.9, 2.85 mV | 68.0, 2.43 mV | 65.9, 3.15 mV | at most 10 mV after | `offset` |
| `dcoc` integrator offset before and after trim | 18.9, 0.95 mV | 20.2, 1.06 mV | 20.9, 1.27 mV | | `offset` |
| Run of the `offset` rows | sign-off run, commit 9def115 | the same | the same | | |
| SAR comparator offset, worst and sigma | 1.80, 0.94 LSB | 1.85, 0.99 LSB | seeds 1 to 3 only | at most 2 LSB worst | `sar`, commit 91e65bf |

The `balance` run at typical printed every figure, but the bench exited 1 because the sweep of the worst
seed (seed 16) failed, so sign-off counts its rows as not measured. The sweep now retries on Sparse
(commit 4fa61cf) and has not been run again. The fast column is from the lane before the resistor-held LA
zeroing and the `dcoc` changes, and the bench has not been run at fast on the merged design. In the working
state after commit 8ca478c, outside sign-off, it gave at fast a zeroed residual of 0.045 mV, no unbalanced
seed, 1.88 mV of LA offset and a lowest `lpf` of 4.59 LSB. The `offset` rows come from before the `dcoc`
integrator's second stage, zero resistor and capacitor changed (0e9eaf2, b223e3c), which can move its
figures. At fast the SAR offset staircase of seed 4 stops the solver with both integration methods, and
seeds 1 to 3 gave -0.15, -1.58 and +0.05 LSB.

## Block figures

Each block deck in `benches/blocks/` was run at each corner with
`python3 scripts/block_corner.py benches/blocks/DECK.sp CORNER`, which sets the corner's models, supply,
temperature and passive scales. A figure in bold misses the plan's budget. Figures without a commit are
from the block runs of 2026-12-20 and belong to blocks that have not changed since.

| Block | Figure | Typical | Slow | Fast | Budget |
|---|---|---|---|---|---|
| TIA (`tia_ac`, commit cc2cb6b) | Transimpedance | 444 Ω | 519 Ω | 358 Ω | at least 350 Ω |
| | Bandwidth with its real input | 14.0 GHz | 9.0 GHz | 20.0 GHz | at least 8 GHz |
| | Input noise to 8 GHz, 400 Ω feedback | 0.79 µA | 1.00 µA | 0.75 µA | at most 2 µA |
| | Trip point, 400 Ω feedback | 0.337 V | 0.326 V | 0.351 V | 0.30 to 0.40 V |
| | Power, TIA and replica | 1.09 mW | 0.81 mW | 1.76 mW | at most 1.9 mW |
| S2D (`s2d_ac`, `s2d_cm`) | Gain | 3.23 | 2.74 | 3.22 | at least 2.5 |
| | Bandwidth | 28.8 GHz | 25.6 GHz | 34.3 GHz | at least 20 GHz |
| | Output common mode, input at 0.30 and 0.40 V | 0.511, 0.498 V | 0.471, 0.451 V | 0.547, 0.539 V | 0.45 to 0.55 V |
| | Power | 0.58 mW | 0.48 mW | 0.72 mW | at most 0.8 mW |
| CTLE (`ctle_ac`) | Code that puts the zero in its window | 01 | 01 | 10 | |
| | Zero at that code | 1.94 GHz | 1.78 GHz | 1.93 GHz | 1.5 to 2.5 GHz |
| | Peak over DC at that code | 13.9 dB | 12.8 dB | 13.7 dB | 12 to 14 dB |
| | Zero and peak at the reset code 01 | 1.94 GHz, 13.9 dB | 1.78 GHz, 12.8 dB | 2.61 GHz, 13.3 dB | |
| | Peak over DC, four codes, input common mode 0.45 V (commit 9d85fa6) | **11.91 to 12.43 dB** | **11.49 to 11.74 dB** | **11.64 to 12.86 dB** | 12 to 14 dB |
| | Peak over DC, four codes, input common mode 0.55 V (commit 9d85fa6) | **14.85 to 15.07 dB** | **14.70 to 15.12 dB** | | 12 to 14 dB |
| | DC gain | 0.52 | 0.57 | 0.49 | at least 0.4 |
| | Power | 0.74 mW | 0.67 mW | 0.81 mW | at most 1.0 mW |
| LA (`la_ac`, `la_zero`) | Gain | 22.5 dB | 18.3 dB | 23.8 dB | at least 18 dB |
| | Bandwidth, first and second stage | 26.5, 28.2 GHz | 31.3, 26.1 GHz | 26.2, 31.4 GHz | at least 20 GHz each |
| | Output common mode | 0.497 V | 0.470 V | 0.524 V | 0.45 to 0.55 V |
| | Residual with `zero` asserted and 75 mV of input offset (commit d0bd352) | 0.0036 mV | 0.057 mV | 0.0014 mV | at most 1 mV |
| | Common mode while zeroed (commit d0bd352) | 0.499 V | 0.475 V | 0.523 V | |
| | Power | 1.03 mW | 0.84 mW | 1.17 mW | at most 2.0 mW |
| DCOC (`dcoc_transfer`, commit 111bc4e) | `lpf` slope, lowest over 20 to 300 µA | **0.348 LSB/µA** | **0.25 LSB/µA** | **0.337 LSB/µA** | at least 0.38 LSB/µA |
| | `lpf` at 300 µA | 116.4 LSB | **123.6 LSB** | 110.5 LSB | inside 120 LSB |
| | Largest sink current | 419 µA | 413 µA | 419 µA | at least 400 µA |
| DCOC (`dcoc_transfer`, commit 0e9eaf2) | Power besides the sunk current, at 300 µA | 0.091 mW | 0.083 mW | 0.098 mW | at most 0.1 mW |
| | The same at the top of the sink range | **0.114 mW** | 0.098 mW | **0.125 mW** | at most 0.1 mW |
| DCOC (`dcoc_transfer`, commit b223e3c) | Integrator output at 300 µA | | 0.501 V | | 0.1 V under the supply |
| DCOC (`dcoc_step`, commit b223e3c) | Closed-loop -3 dB point through the front-end stand-in | 2.66 MHz | 0.90 MHz | 12.5 MHz | 0.7 to 1 MHz at slow |
| DCOC (`dcoc_step`, commit 0e9eaf2) | `lpf` error at the end of the 3 µs wait | at most 0.018 LSB | at most 0.018 LSB | at most 0.018 LSB | at most 0.25 LSB |
| DCOC (`dcoc_sink_noise`, commit 111bc4e) | Sink current noise, 10 MHz to 16 GHz, at 300 µA | 0.82 µA | | | |
| Slicer (`slicer_tran`) | Time to resolve 1 mV | **42.1 ps** | **55.2 ps** | 34.9 ps | at most 40 ps |
| | Trim range | 84.8 mV | **74.4 mV** | 96.1 mV | about 90 mV |
| | Largest trim step | **3.10 mV** | 2.65 mV | **3.55 mV** | at most 3 mV |
| | Power at 8 GHz | 0.054 mW | 0.047 mW | 0.067 mW | at most 0.2 mW |
| Demux (`demux_tran`) | Output delay after the buffered 2 GHz edge | 31.1 ps | 43.1 ps | 24.3 ps | at most 100 ps |
| | Skew of the four outputs | 3.1 ps | 4.5 ps | 2.3 ps | |
| | Power | 0.014 mW | 0.013 mW | 0.016 mW | at most 0.4 mW |
| SAR DAC (`sar_dac_dc`) | LSB | 3.93 mV | 4.24 mV | 3.38 mV | |
| | Top of the string | 0.503 V | **0.543 V** | **0.432 V** | 0.5 V at typical, 0.6 V at slow |
| | DNL | 0.0003 LSB | 0.002 LSB | 0.0001 LSB | at most 0.5 LSB |
| | Settling of a full-scale step | 0.66 ns | 0.90 ns | 0.54 ns | at most 1 ns |
| SAR conversion (`sar`, commit 91e65bf) | Shortfall of the first 64 LSB step at the firing | **0.34 LSB** | **0.58 LSB** | **0.18 LSB** | at most 1/8 LSB |
| | Shortfall of trials within 4 LSB of `lpf` | 0.04 LSB | 0.08 LSB | 0.02 LSB | at most 1/8 LSB |
| | Power of the monitor | 0.120 mW | | | |
| Clock buffer (`clkbuf_tran`) | 8 GHz duty cycle | 50.5 % | 50.9 % | 50.4 % | 50 ± 3 % |
| | Power, six buffers | 0.050 mW | 0.042 mW | 0.064 mW | at most 0.8 mW |
| Bias (`bias_dc`) | nbias unit at 0.15 and 0.35 V drain | 9.0, 10.6 µA | 8.7, 10.8 µA | 9.1, 10.5 µA | 10 µA |
| | Power | 0.021 mW | 0.020 mW | 0.022 mW | at most 0.1 mW |

The TIA's noise and trip point were last run with the 400 Ω feedback resistor, and the 490 Ω resistor left its
power unchanged. The chain gained about 24 % with it, so the integrator capacitor and the front-end stand-in
of `dcoc_step` were scaled with it. The `dcoc_step` -3 dB point at fast is not a real change of speed,
because the closed loop there runs flat near -3 dB from 4 to 8 MHz, and a small lift moves the crossing far
along that shelf. With the zeroing switch the LA bandwidth falls by 0.2 to 0.3 GHz at typical and slow. The
`dcoc` slope and its power at the top of the sink range miss their budgets, and the CTLE's peak ratio spans
about 2.3 dB over corners, codes and the input common mode against the 2 dB window (design failures, DC
offset loop and CTLE).

The front-end input noise, the TIA and S2D output noise to 16 GHz over the midband transimpedance, is
1.54 µA rms at slow against 3.5 µA (`signoff sim signoff/lane.toml noise --corner slow`, sign-off run at
commit 9def115, before the 490 Ω feedback).

`make crossings` runs the block decks and the `noise`, `la_zero`, `lane` and `balance` benches at the
crossings of the specification's ranges (ss at 0 °C, ff at 0.665 V and 110 °C, and both with the passives
moved against the transistors). Its report, `doc/crossings.md`, gives every figure with the commit of its run
and marks each miss. `make sar_sweep` converts at 5 and 300 µA, which the sign-off run of the `sar` bench
leaves out.

## Clock phases

The bench sets each clock source's rising edge after the 0° 8 GHz edge as below. These phases centre both
demux stages on the slicer output. The B side runs one UI later than the A side.

| Clock | Phase |
|---|---|
| `clk8_in` | 0 ps |
| `clk8b_in` | 62.5 ps |
| `clk4a_in`, `clk2a_in` | 90 ps, 210 ps |
| `clk4b_in`, `clk2b_in` | 152.5 ps, 272.5 ps |

## Registers

The logic's register port is at `clk_word`. Addresses are word addresses.

| Address | Register | Reset | Function |
|---|---|---|---|
| 0 | CONTROL | 0 | Bit 0 forced-bias mode, bit 1 PRBS31 in place of PRBS7, bit 2 enables the PRBS generator and checker (they hold while it is clear), bit 3 keeps the written CTLE code and skips the CTLE step, bit 8 starts training |
| 1 | FORCED_CODE | 0 | Bias code in forced-bias mode |
| 2 | LIMIT | 15 | Second-difference limit in quarter LSB |
| 3 | CEILING | 480 | `lpf` ceiling in quarter LSB |
| 4 | START_CODE | 128 | First code of the bias search |
| 5 | STEP_WAIT | 1500 | Wait after each code step, in `clk_word` cycles (3 µs) |
| 6 | DRIFT_WAIT | 500 | Wait between the two readings of the `dcoc` trim |
| 7 to 10 | TIMEOUT_DCOC, TIMEOUT_SLICER0, TIMEOUT_SLICER1, TIMEOUT_SEARCH | 25000, 5000, 5000, 250000 | Time-out of each training step in cycles |
| 11 | CTLE_ZERO | 01 | `z1 z0`, written by the CTLE step or by the user |
| 12 to 14 | TRIM_DCOC, TRIM_SLICER0, TRIM_SLICER1 | 0 | Trim codes, written by training or by the user |
| 15 | STATUS | | Bit 0 locked, 1 no limit, 2 to 5 `dcoc`, slicer 0, slicer 1 and search time-outs, 6 search WAIT, 7 PRBS lock, 12 and 10 to 8 training state, 11 front-end trim time-out, 13 CTLE step time-out, 23 to 16 bias code |
| 16 | PRBS_ERRORS | 0 | PRBS error count, cleared by a write |
| 17 | TRIM_FRONT | 0 | Front-end trim, 7 bits two's complement, written by training or by the user |
| 18 | FRONT_TARGET | 24 | `lpf` reading that the front-end trim aims at, in quarter LSB (6 LSB) |
| 19 | TIMEOUT_FRONT | 25000 | Time-out of the front-end trim step in cycles |
| 20 | TIMEOUT_CTLE | 150000 | Time-out of the CTLE step in cycles |
| 21 | CTLE_MARGINS | 0 | Read only. Bits 8k+7 to 8k hold the error-free trim run that the CTLE step counted at code k |

## Not run yet

The OpenROAD flow of the logic and the planted faults are not built. The `balance` bench has not run at fast
on the merged design, and the lane runs at 1x and 2x wire load on the merged design were still running
when this page was written. Each open item, and every figure that misses its row or budget, stands in
`signoff/pending` with its reason.
