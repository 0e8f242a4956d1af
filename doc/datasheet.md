# Receive lane datasheet

The lane receives 16 Gb/s NRZ from a silicon APD at its pad and hands eight 2 Gb/s streams to the logic,
which assembles the 32-bit word at 500 MHz. All figures here are from schematic transistors on ASAP7 in
ngspice 45, with ideal passives at their corner spread and 0.15 fF of wire load on every local net. No
layout exists yet. Each figure names the run that made it, and every run was made on 2026-12-20 from the
committed netlists.

## Operation

The APD current enters the shunt-feedback TIA at the pad. A quarter-size replica TIA with no input current
gives the trip point, which the S2D low-passes below 2 MHz and subtracts from the TIA output. The CTLE
restores the high frequencies lost to the APD pole and the pad, and the two-stage LA drives both StrongARM
slicers. The slicers sample on the two phases of the 8 GHz clock, and each feeds a 1:4 demultiplexer whose
four outputs change together on the rising edge of its 2 GHz clock.

The offset loop integrates the LA output's differential DC and sinks the average photocurrent at the pad, so
the TIA output sits at the replica's trip point. Its low-pass output `lpf` is a current copy of the loop's
branch into a resistor of the string's type, so it is a linear measure of that current and zero at zero
current. The front-end trim (`fetrim`) sources or sinks current at the replica input, which moves the
replica's output and with it the sink current that balances the loop, so a front-end offset of either sign
is corrected. The bias search reads `lpf` through the 7-bit SAR monitor (the string and its own comparator,
`sarcmp`) and raises the APD bias code until the second difference of the readings reaches the register
limit, which places the avalanche gain near its noise optimum.

## Training

Training starts when bit 8 of CONTROL is written and runs these steps, each with its own time-out and flag.

| Step | State | What it does |
|---|---|---|
| `dcoc` trim | 1 | With `zero` asserted, a binary search on the sign of the `lpf` drift between two readings sets TRIM_DCOC |
| Front-end trim | 7 | With `zero` released and the bias at code 0, a binary search on the reading against FRONT_TARGET sets TRIM_FRONT, so the reading ends less than one step below 6 LSB |
| Slicer 0 and slicer 1 trims | 2, 3 | With `zero` asserted, a binary search on the ones count of each slicer's bits sets its trim |
| Bias search | 4 | Hill-climb on the second difference of dithered `lpf` readings, ending in WAIT (locked, state 5) or parked with a flag (halted, state 6) |

The front-end trim is made at bias code 0, the smallest photocurrent that a search can reach, so no later
reading falls below the trimmed level. A training trace from the model bench at typical is in
`training_tt.png` (`signoff sim signoff/lane.toml model --corner tt`).

## Lane ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `pad` | in | 0.33 to 0.35 V | APD anode, photocurrent into the pin |
| `clk8_in`, `clk8b_in` | in | CMOS | 8 GHz clocks at 0° and 180° for slicers A and B |
| `clk4a_in`, `clk2a_in` | in | CMOS | 4 GHz and 2 GHz clocks of demux A |
| `clk4b_in`, `clk2b_in` | in | CMOS | 4 GHz and 2 GHz clocks of demux B |
| `iref` | in | 20 µA | Reference current into the bias block |
| `z1`, `z0` | in | CMOS | CTLE zero, 00 highest and 11 lowest, reset 01 |
| `zero` | in | CMOS | Shorts the LA outputs for offset trimming |
| `dcoc_trim5` to `dcoc_trim0` | in | CMOS | Integrator offset trim, two's complement |
| `fe_trim6` to `fe_trim0` | in | CMOS | Front-end offset trim on the replica input, two's complement, a positive code raises the sink current |
| `slice_a_trim5` to `slice_a_trim0`, `slice_b_trim5` to `slice_b_trim0` | in | CMOS | Slicer offset trims, two's complement |
| `sar_clk_in` | in | CMOS | SAR comparator clock at 500 MHz, firing on its rising edge |
| `sar_code6` to `sar_code0`, `sar_dither1`, `sar_dither0` | in | CMOS | SAR string code and quarter-LSB dither from `rx_sar` |
| `sar_cmp` | out | CMOS | SAR decision, high when `lpf` is above the string |
| `qa0` to `qa3`, `qb0` to `qb3` | out | CMOS | Demux outputs at 2 Gb/s, `qa0` earliest, A even bits and B odd bits |
| `vdd_tia`, `vdd_s2d`, `vdd_ctle`, `vdd_la`, `vdd_dcoc`, `vdd_slicer`, `vdd_demux`, `vdd_clk`, `vdd_bias`, `vdd_sar` | supply | 0.7 V | One supply a block group, so that energy is measured block by block |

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

Run: `signoff sim signoff/lane.toml lane --corner slow`, with the committed netlists of 2026-12-21. The whole
sign-off run of the same netlists (commit 9def115) gave at typical 0 errors in 128 bits, 0.892 UI, 368.9 mV,
a model eye 0.14 % off, 0.0053 LSB of `lpf` ripple and 0.246 pJ/b, and at fast 0 errors in 128 bits,
0.948 UI, 339.2 mV, 0.15 %, 0.0126 LSB and 0.314 pJ/b, at bias code 252 with front-end trims 3 and 4.

| Figure | Slow | Slow, every wire load doubled | Limit |
|---|---|---|---|
| Codes found on the model: bias, `dcoc`, front end, slicer A and B, CTLE | 252, -1, 1, -1, -1, 01 | the same | |
| Bit errors in bits compared | 0 in 128 | 0 in 128 | 0 in at least 127 |
| Eye width at the slicer input | 0.864 UI | 0.864 UI | at least 0.55 UI |
| Eye height at the slicer input | 284.2 mV | 288.2 mV | at least 60 mV |
| Model eye height | 279.6 mV (1.6 % below) | | within 20 % |
| Peak-to-peak `lpf` over the compared bits | 0.0039 mV (0.0009 LSB) | 0.0039 mV | at most 0.1 LSB |
| Energy per bit | 0.200 pJ/b | 0.202 pJ/b | |
| Demux latency, first bit | 484.5 ps | 490.8 ps | |
| TIA input | 0.325 V | 0.325 V | 0.30 to 0.40 V |

The eye at slow is in `eye_slow.png`, made by `python3 scripts/plot_eye.py RUN doc/eye_slow.png` from the
slow run folder, and the model's eye at slow in `model_eye_slow.png`. The eye is limited by the LA, so its
height at each corner is close to the LA's limited swing.

## Power at slow

From the slow lane run, averaged over the compared bits.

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

From `signoff sim signoff/lane.toml model --corner CORNER`. Every rate is an estimate over the 127-bit PRBS7
pattern, with the input noise below, shot noise at the searched gain, 1 mV rms of slicer noise, the nominal
trim residuals and 0.01 UI rms of jitter. The search figures are the worst of 20 noise seeds at -20 dBm.

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Input noise with the `dcoc` sink at its -20 dBm current | 1.70 µA | 1.76 µA | 1.76 µA | |
| Code of M_opt at -20 dBm | 251.5 | 251.7 | 251.6 | |
| Searched code of the worst seed | 253 | 251 | 253 | |
| Searched code from the code nearest M_opt | 2 | 1 | 1 | at most 2 |
| Search time | 227.1 µs | 224 µs | 224 µs | at most 500 µs |
| Sensitivity at an estimated 1e-12 | -22.19 dBm | -21.76 dBm | -22.29 dBm | at most -20 dBm |
| Timing margin at -17 dBm and an estimated 1e-12 | 0.656 UI | 0.531 UI | 0.703 UI | at least 0.25 UI |
| Noiseless eye height at the slicer input | 368.4 mV | 279.6 mV | 339.7 mV | |

## Mismatch benches

Each draws 15 mV of threshold sigma for every transistor, each instance its own draw, over seeds 1 to 20.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| Slicer offset before and after trim, worst of 40 slicers | 65.9, 2.85 mV | 68.0, 2.43 mV | 65.9, 3.15 mV | at most 10 mV after | `offset` |
| `dcoc` integrator offset before and after trim | 18.9, 0.95 mV | 20.2, 1.06 mV | 20.9, 1.27 mV | | `offset` |
| Front-end seeds left unbalanced after training | 0 | 0 | 0 | 0 | `balance` |
| Largest LA offset after training, 5 and 300 µA | 1.36 mV | 4.03 mV | 1.50 mV | at most 10 mV | `balance` |
| Lowest `lpf` at 5 µA after training | 5.41 LSB | 5.29 LSB | 4.99 LSB | at least 4 LSB | `balance` |
| Front-end trim codes used, and the offset sigma at the pad | -15 to 29, 28.2 µA | -14 to 24, 19.3 µA | -19 to 30, 39.4 µA | | `balance` |
| LA output residual while zeroed, worst seed | 23.6 mV | 20.2 mV | 25.6 mV | | `balance` |
| SAR comparator offset, worst and sigma | 2.50, 1.20 LSB | 3.69, 1.56 LSB | no figure | at most 2 LSB worst | `sar` |

At typical, seed 1 of the first `balance` run reached no operating point at front-end trim 8 under KLU. The
bench now retries a failed point with Sparse, and the sign-off run at commit 9def115 balanced every seed. The
SAR figures at typical come from a 20-seed run of the same functions outside sign-off, and at fast one seed's
offset staircase stopped the solver.

## Block figures

Each block deck in `benches/blocks/` was run at each corner with
`python3 scripts/block_corner.py benches/blocks/DECK.sp CORNER`, which sets the corner's models, supply,
temperature and passive scales. A figure in bold misses the plan's budget and stands in `signoff/pending`.

| Block | Figure | Typical | Slow | Fast | Budget |
|---|---|---|---|---|---|
| TIA (`tia_ac`) | Transimpedance | 357 Ω | 415 Ω | **288 Ω** | at least 350 Ω |
| | Bandwidth with its real input | 15.2 GHz | 9.8 GHz | 22.1 GHz | at least 8 GHz |
| | Input noise to 8 GHz | 0.79 µA | 1.00 µA | 0.75 µA | at most 2 µA |
| | Trip point | 0.337 V | 0.326 V | 0.351 V | 0.30 to 0.40 V |
| | Power, TIA and replica | 1.09 mW | 0.81 mW | 1.76 mW | at most 1.9 mW |
| S2D (`s2d_ac`, `s2d_cm`) | Gain | 3.23 | 2.74 | 3.22 | at least 2.5 |
| | Bandwidth | 28.8 GHz | 25.6 GHz | 34.3 GHz | at least 20 GHz |
| | Output common mode, input at 0.30 and 0.40 V | 0.511, 0.498 V | 0.471, 0.451 V | 0.547, 0.539 V | 0.45 to 0.55 V |
| | Power | 0.58 mW | 0.48 mW | 0.72 mW | at most 0.8 mW |
| CTLE (`ctle_ac`) | Code that puts the zero in its window | 01 | 01 | 10 | |
| | Zero at that code | 1.94 GHz | 1.78 GHz | 1.93 GHz | 1.5 to 2.5 GHz |
| | Peak over DC at that code | 13.9 dB | 12.8 dB | 13.7 dB | 12 to 14 dB |
| | Zero and peak at the reset code 01 | 1.94 GHz, 13.9 dB | 1.78 GHz, 12.8 dB | 2.61 GHz, 13.3 dB | |
| | DC gain | 0.52 | 0.57 | 0.49 | at least 0.4 |
| | Power | 0.74 mW | 0.67 mW | 0.81 mW | at most 1.0 mW |
| LA (`la_ac`) | Gain | 22.5 dB | 18.3 dB | 23.8 dB | at least 18 dB |
| | Bandwidth, first and second stage | 26.5, 28.2 GHz | 31.3, 26.1 GHz | 26.2, 31.4 GHz | at least 20 GHz each |
| | Output common mode | 0.497 V | 0.470 V | 0.524 V | 0.45 to 0.55 V |
| | Power | 1.03 mW | 0.84 mW | 1.17 mW | at most 2.0 mW |
| DCOC (`dcoc_transfer`, `dcoc_step`, `dcoc_sink_noise`) | `lpf` slope, lowest over 20 to 300 µA | **0.346 LSB/µA** | **0.214 LSB/µA** | **0.341 LSB/µA** | at least 0.38 LSB/µA |
| | `lpf` at 300 µA | 116.5 LSB | **121.4 LSB** | 110.5 LSB | inside 120 LSB |
| | Largest sink current | 419 µA | **385 µA** | 419 µA | at least 400 µA |
| | Crossover, loop closed through 8.5 kΩ | 1.75 MHz | 0.80 MHz | 3.20 MHz | 0.7 to 1 MHz at slow |
| | `lpf` error at the end of the 3 µs wait | 0.011 LSB | 0.017 LSB | 0.009 LSB | at most 0.25 LSB |
| | Sink current noise, 10 MHz to 16 GHz, at 100 µA | 0.57 µA | | | |
| | Sink capacitance on the pad | 6.9 fF | 6.1 fF | 7.5 fF | |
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
| Clock buffer (`clkbuf_tran`) | 8 GHz duty cycle | 50.5 % | 50.9 % | 50.4 % | 50 ± 3 % |
| | Power, six buffers | 0.050 mW | 0.042 mW | 0.064 mW | at most 0.8 mW |
| Bias (`bias_dc`) | nbias unit at 0.15 and 0.35 V drain | 9.0, 10.6 µA | 8.7, 10.8 µA | 9.1, 10.5 µA | 10 µA |
| | Power | 0.021 mW | 0.020 mW | 0.022 mW | at most 0.1 mW |

The front-end input noise, the TIA and S2D output noise to 16 GHz over the midband transimpedance, is
1.54 µA rms at slow against 3.5 µA (`signoff sim signoff/lane.toml noise --corner slow`). With `zero`
asserted and 75 mV of offset at the LA input, 0.049 mV is left across the LA outputs at slow
(`signoff sim signoff/lane.toml la_zero --corner slow`).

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
| 0 | CONTROL | 0 | Bit 0 forced-bias mode, bit 1 PRBS31 in place of PRBS7, bit 2 enables the PRBS generator and checker (they hold while it is clear), bit 8 starts training |
| 1 | FORCED_CODE | 0 | Bias code in forced-bias mode |
| 2 | LIMIT | 15 | Second-difference limit in quarter LSB |
| 3 | CEILING | 480 | `lpf` ceiling in quarter LSB |
| 4 | START_CODE | 128 | First code of the bias search |
| 5 | STEP_WAIT | 1500 | Wait after each code step, in `clk_word` cycles (3 µs) |
| 6 | DRIFT_WAIT | 500 | Wait between the two readings of the `dcoc` trim |
| 7 to 10 | TIMEOUT_DCOC, TIMEOUT_SLICER0, TIMEOUT_SLICER1, TIMEOUT_SEARCH | 25000, 5000, 5000, 250000 | Time-out of each training step in cycles |
| 11 | CTLE_ZERO | 01 | `z1 z0` |
| 12 to 14 | TRIM_DCOC, TRIM_SLICER0, TRIM_SLICER1 | 0 | Trim codes, written by training or by the user |
| 15 | STATUS | | Bit 0 locked, 1 no limit, 2 to 5 `dcoc`, slicer 0, slicer 1 and search time-outs, 6 search WAIT, 7 PRBS lock, 10 to 8 training state, 11 front-end trim time-out, 23 to 16 bias code |
| 16 | PRBS_ERRORS | 0 | PRBS error count, cleared by a write |
| 17 | TRIM_FRONT | 0 | Front-end trim, 7 bits two's complement, written by training or by the user |
| 18 | FRONT_TARGET | 24 | `lpf` reading that the front-end trim aims at, in quarter LSB (6 LSB) |
| 19 | TIMEOUT_FRONT | 25000 | Time-out of the front-end trim step in cycles |

## Not run yet

The crossed corners, the OpenROAD flow of the logic and the planted faults are not built, and a few
figures miss their row or budget. Each stands in `signoff/pending` with its reason.
