# pelapdreceiver

pelapdreceiver is the receive lane of a 16 Gb/s NRZ optical receiver for an 850 nm VCSEL and multimode-fibre
module. It takes the photocurrent of a flip-chip silicon avalanche photodiode (APD) at its pad and delivers a
32-bit word at 500 MHz. The data path is half-rate and is designed on the ASAP7 predictive FinFET kit at
0.7 V ±5 % from 0 to 110 °C. The APD bias is found by a hill-climbing search on the second difference of
the DC-offset loop's low-pass output, read by a 7-bit SAR monitor, so the lane sets its own avalanche gain
near the noise optimum without a separate power monitor.

```
 bias supply (code) ─┐
 light ─► APD ─► pad ─┴► TIA ─┬──────────► S2D ─► CTLE ─► LA ─┬─► slicer 0° ──► demux 1:4 ─┐
                      ▲      │  replica TIA ─┘ (low-passed)   ├─► slicer 180° ─► demux 1:4 ┤
                      │      │                                │                            ▼
                      └─ sink ◄── DCOC integrator ◄───────────┘              rx_deser at 2 GHz ─► 32 bits at 500 MHz
                                    │ lpf                                              ▲
                                    └─► SAR monitor (7 bit) ─► logic at 500 MHz ───────┘ trims, bias code, registers
```

Circuits are hand-written SPICE subcircuits for ngspice in `analog/`, one block a file, with the reason for
each device size beside it. The logic is synthesisable SystemVerilog in `rtl/`, and the model and benches are
Python. The ports, registers, training steps and every block's figures are in the datasheet
(`doc/datasheet.md`).

## Results

The figures are from schematic transistors, from the model built on their block runs, or from the routed
logic. No layout of the analog blocks exists yet. Unless the last column says otherwise, each comes from the
sign-off run of `.ci/run` on a clean clone of commit 588be06 with an empty HOME, pinned to two CPUs. That run
ended SIGNOFF OPEN with exit 0: 28 of its 29 specification rows were met, `sar_offset` is pending, and all
four planted faults were caught. The 2x wire figures come from `make wire2x` at the same commit
(`doc/wire2x.md`). The row of the searched code from M_opt comes from the same sign-off run on a clean clone
of commit 716beda, which also ended SIGNOFF OPEN with 28 of 29 rows met and all four faults caught, and gave
the same figures as every other row of this table that comes from the sign-off run except three at fast: the
lane's eye height is 436.3 mV, its LA output offset at the eye centre -0.30 mV and the model's error against
it 0.62 %.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 bit errors at 16 Gb/s, 1x wire (2x wire) | 0 in 128 (0 in 128) | 0 in 128 (0 in 128) | 0 in 128 (0 in 128) | 0 in at least 127 | sign-off run; `make wire2x` |
| Eye width at the slicer input, 1x (2x) | 0.968 UI (0.968) | 0.964 UI (0.960) | 0.936 UI (0.936) | at least 0.55 UI at slow | sign-off run; `make wire2x` |
| Eye height at the slicer input, differential, 1x (2x) | 457.2 mV (462.3) | 312.1 mV (305.5) | 436.4 mV (436.3) | at least 60 mV at slow | sign-off run; `make wire2x` |
| Model eye height, and its error against the transistor eye, 1x (2x) | 445.3 mV, 2.61 % (3.49 %) | 299.2 mV, 4.12 % (2.72 %) | 433.6 mV, 0.64 % (0.75 %) | at most 20 % | sign-off run; `make wire2x` |
| Codes found by training on the model: bias, CTLE, `dcoc`, front end, slicers A and B | 251, 00, 1, 3, 0, 0 | 251, 00, -1, 1, -1, -1 | 251, 01, 0, 3, -1, 0 | | sign-off run |
| LA output offset at the eye centre | -2.24 mV | -1.97 mV | -0.36 mV | | sign-off run |
| Energy per bit, every analog block with its clock buffers | 0.250 pJ/b | 0.203 pJ/b | 0.321 pJ/b | at most 0.6 pJ/b at typical (stretch) | sign-off run |
| Energy per bit with the routed logic (vectorless, 1.71 mW) | 0.357 pJ/b | | | | sign-off run |
| Peak-to-peak `lpf` at the SAR input | 0.0049 LSB | 0.0016 LSB | 0.0073 LSB | at most 0.1 LSB | sign-off run |
| Sensitivity at an estimated BER of 1e-12, worst pair of searched and trained codes (model) | -20.78 dBm | -20.97 dBm | -21.55 dBm | at most -20 dBm (-22 stretch, missed) | sign-off run |
| Timing margin at an estimated BER of 1e-12 and -17 dBm, worst pair (model) | 0.500 UI | 0.453 UI | 0.578 UI | at least 0.25 UI | sign-off run |
| Noise at the slicer referred to the pad at the trained code (model) | 3.31 µA | 2.81 µA | 3.70 µA | | sign-off run |
| Searched code from the code of M_opt, i_n the front-end noise with the `dcoc` sink at its -20 dBm current, B_n = 8 GHz, worst of 20 seeds (model) | 1.9 (251 against 249.1) | 1.9 (251 against 249.1) | 1.6 (251 against 249.4) | at most 2 | sign-off run, commit 716beda |
| Searched code from the code of best sensitivity, worst of 20 seeds (model) | 1 | 2 | 1 | (project figure, which the sign-off row `bias_search_codes` holds to 2) | sign-off run |
| Search time at -20 dBm, worst of 20 seeds (model) | 235.1 µs | 235.1 µs | 235.1 µs | at most 500 µs | sign-off run |
| PRBS7 bit errors at -17 dBm at the code searched there (bias, CTLE) | 0 in 128 (249, 00) | 0 in 128 (249, 01) | 0 in 128 (249, 01) | 0 in at least 127 (project row) | sign-off run |
| Eye width and height at -17 dBm | 0.972 UI, 835.2 mV | 0.880 UI, 758.3 mV | 0.956 UI, 841.5 mV | (stretch, reported) | sign-off run |
| PRBS31 stretch with its 31 ones and 28 zeros: bit errors, eye | | 0 in 128, 0.992 UI, 342.8 mV | 0 in 128, 0.996 UI, 437.1 mV | | `make lane31`, commit c84aafb |
| Offset loop -3 dB point and peaking at 121 µA through the 10.6 kΩ front-end stand-in, and the -3 dB point with the chain's own gain at 100 µA (model bench) | 1.498 MHz, 0 dB; 1.362 MHz | 0.712 MHz, 0 dB; 0.523 MHz | 2.470 MHz, 0 dB; 1.975 MHz | 0.7 to 2.5 MHz, under 1 dB through the stand-in (project rows) | sign-off run |
| Slicer offset after and before trim, worst of 40 slicers | 2.59, 65.6 mV | 2.49, 68.2 mV | 3.47, 65.2 mV | at most 10 mV after | sign-off run |
| `dcoc` integrator offset after and before trim, 20 seeds | 1.13, 19.6 mV | 0.79, 19.2 mV | 1.63, 22.9 mV | (reported) | sign-off run |
| Front-end seeds left unbalanced after training, of 20 | 0 | 0 | 0 | 0 | sign-off run |
| Largest LA offset after training, 5 and 300 µA | 5.98 mV | 4.34 mV | 5.81 mV | at most 10 mV | sign-off run |
| Lowest `lpf` at 5 µA after training | 5.30 LSB | 5.39 LSB | 4.65 LSB | at least 4 LSB | sign-off run |
| SAR comparator offset, worst of 20 seeds | 1.80 LSB | 1.85 LSB | 2.07 LSB (misses) | at most 2 LSB | sign-off run |
| LA residual with `zero` asserted and 75 mV of input offset | 0.0036 mV | 0.057 mV | 0.0014 mV | at most 1 mV | sign-off run |
| Front-end input noise to 16 GHz (TIA and S2D) | | 1.25 µA | | at most 3.5 µA at slow | sign-off run |
| Logic bench, failed cases of 30 | 0 (case 4 a listed miss) | | | 0 | sign-off run |
| Setup and hold slack of the routed logic, 5 % derate | | 23.0, 62.2 ps (SS Liberty) | 132.6, 18.0 ps (FF Liberty) | at least 0 | sign-off run |
| Detailed routing violations of the logic | 0 | | | 0 | sign-off run |
| Dice 9, 4, 19 and 10 at their own trims: bit errors, eye height | 0 in 128 each, 287.6 to 425.2 mV | | | | `make dice`, commit 054c4a8 |

The lane runs at the codes that training found on the model of its own corner. The lane bench first runs the
model's block runs, then the RTL training in Verilator on them at -20 dBm (seed 1), and then the transistor
deck at the bias, `dcoc`, front-end, slicer and CTLE codes that it found. It compares 128 bits after a 32-bit
preamble at each corner, which proves no error rate. Every model rate is an estimate over the 127-bit PRBS7
pattern from Gaussian tails per bit, with the chain's noise, the APD's shot and excess noise, the slicer noise
and the trim residuals at the slicer (`doc/model.md`). Every mismatch bench draws 15 mV of threshold sigma for
every transistor, each instance its own draw, over seeds 1 to 20, and `make dice` runs whole lanes of dice
drawn the same way.

The sign-off run above took 96:36 and 180 CPU minutes (user and system) on a machine that other runs were
loading at the same time; the run of commit c2ae6b6 on a quiet machine took 78:34 and 147 CPU minutes. The
run of commit 716beda on a quiet machine took 2:24:35 and 269 CPU minutes.

## Blocks

| Block | File | Bench | What the bench shows (typical, slow, fast) | Still open |
|---|---|---|---|---|
| TIA and replica | `analog/tia.sp` | `tia_ac` | 484, 567 and 390 Ω, 13.7, 8.9 and 19.4 GHz with its real input | transimpedance at two crossed corners (`crossing_block_budgets`) |
| Front-end trim | `analog/fetrim.sp` | `balance` | every seed balanced, codes -14 to 23, -15 to 19 and -17 to 25 | |
| S2D | `analog/s2d.sp` | `s2d_ac`, `s2d_cm` | gain 3.23, 2.74 and 3.22, 28.8, 25.6 and 34.3 GHz | gain at two crossed corners, and its replica source against its tail on dice (`die_model_agreement`) |
| CTLE | `analog/ctle.sp` | `ctle_ac` | peak over DC 9.7, 9.4 and 9.8 dB at the code that puts the zero in 1.5 to 2.5 GHz | peak against the plan's 12 to 14 dB (`budget_ctle_low_cm`), codes side by side in the lane (`model_ctle_codes`) |
| LA | `analog/la.sp` | `la_ac`, `la_zero` | gain 22.5, 18.3 and 23.8 dB, zeroed residual 0.0036, 0.057 and 0.0014 mV | |
| Offset loop | `analog/dcoc.sp` | `dcoc_step`, `dcoc_transfer`, `offset` | -3 dB point 1.498, 0.712 and 2.470 MHz at 121 µA through the 10.6 kΩ front-end stand-in with no peaking, and 1.362, 0.523 and 1.975 MHz at 100 µA with the chain's own gain (model bench) | `lpf` slope (`budget_dcoc_slope`), bandwidth at 300 µA (`review_offset_loop_bandwidth`) |
| Slicers | `analog/slicer.sp` | `slicer_tran`, `offset` | 1 mV resolves in 42.1, 55.2 and 34.9 ps, offset after trim at most 3.47 mV | resolve time and trim step against their budgets (`budget_slicer_resolve`, `budget_slicer_trim`) |
| Demux | `analog/demux.sp` | `demux_tran` | output 31.1, 43.1 and 24.3 ps after the buffered 2 GHz edge, no capture error | |
| Clock buffers | `analog/clkbuf.sp` | `clkbuf_tran` | 8 GHz duty cycle 50.5, 50.9 and 50.4 % | |
| Bias | `analog/bias.sp` | `bias_dc` | 10 µA unit within 8.7 to 10.8 µA over its drain range | |
| SAR string | `analog/sar_dac.sp` | `sar_dac_dc` | LSB 3.93, 4.24 and 3.38 mV, DNL under 0.002 LSB | top of the string (`budget_sar_top`), first step's settling (`budget_sar_settling`) |
| SAR comparator | `analog/sarcmp.sp` | `sar` | worst offset of 20 seeds 1.80, 1.85 and 2.07 LSB from single decisions, and 1.79, 1.77 and 2.08 LSB from the DC balance that the bench runs beside them (working tree after commit 588be06) | offset at fast (`sar_offset`), solver stop near the latch's switching point (`review_sar_solver`) |
| Logic | `rtl/` | `logic`, `flow` | 29 of 30 cases pass, setup and hold slack positive at both Liberty corners | case 4 (`logic_case04_odd_stop`) |
| Lane | `analog/lane.sp` | `lane`, `lane_margin`, `model` | error-free at every corner at 1x and 2x wire | the model on dice (`die_model_agreement`), the -22 dBm stretch (`model_sensitivity_stretch`), clock and data recovery (`review_cdr_plan`) |

The block figures come from each block deck through `scripts/block_corner.py` and are given with their
commits in the datasheet (Block figures). The crossed corners (ss at 0 °C, ff at 0.665 V and 110 °C, and
both with the passives moved against the transistors) are in `doc/crossings.md`.

## Plots

`make plots` makes every plot of `doc/` again from fresh runs of the model, lane and flow benches, each
titled with its bench, corner and commit. It needs matplotlib besides `requirements.txt` (`pip install
matplotlib==3.11.2`), and the layout plot needs OpenROAD and the klayout module of `$PYTHON_EXE`.

| Plot | Shows |
|---|---|
| `doc/channel.png` | Photodiode pole, junction and pad into the TIA input at each corner |
| `doc/eye_slow.png`, `doc/eye_tt.png` | Transistor eye at the slicer input |
| `doc/model_eye_slow.png`, `doc/model_eye_tt.png` | Model eye at the slicer input at the trained CTLE code |
| `doc/model_bathtub.png` | Model bathtub at -17 dBm at every corner |
| `doc/training_tt.png` | Training trace: bias code, `lpf` and training state against time |
| `doc/sensitivity_codes.png` | Model sensitivity against bias code at every corner |
| `doc/noise_blocks_slow.png` | Noise at the slicer by block at slow |
| `doc/routed_logic.png` | The routed logic, drawn by KLayout |

## Set-up

The project needs these tools on the path: ngspice 45, Icarus Verilog 13, Verilator 5 with a C++ compiler,
Yosys, OpenROAD, and `signoff`, the project's sign-off command. It also needs the ASAP7 kit under `$PDK_ROOT`,
the stock OpenROAD flow scripts under `$FLOW_HOME` and the Python packages of `requirements.txt`. `.ci/run`
installs the packages on a clean machine.

## Running the benches

A bench at a corner runs with `signoff sim signoff/lane.toml BENCH --corner CORNER` (`tt`, `slow` or `fast`)
into its own run folder, and prints its figures as `name = value` lines. The logic and flow benches have no
corner. The CPU times are those of the sign-off run of commit 588be06, `make wire2x` at the same commit and
`make dice` at commit 054c4a8; where a bench prints only its simulation time, that is given.

| Bench or target | Command | What it runs | CPU time at typical |
|---|---|---|---|
| `lane` | `make lane CORNER=slow` | Model block runs, RTL training on them, then the transistor lane on PRBS7 at the trained codes | 473 s |
| `lane_margin` | `make lane17 CORNER=slow` | The lane at the -17 dBm levels at the code that the search finds there | 450 s of simulation |
| `model` | `signoff sim signoff/lane.toml model --corner slow` | Block runs, training over 20 seeds, sensitivity, timing margin and search figures | 649 s |
| `balance` | `signoff sim signoff/lane.toml balance --corner slow` | Front-end and `dcoc` trim searches over 20 mismatch seeds | 362 s of simulation |
| `offset` | `signoff sim signoff/lane.toml offset --corner slow` | Slicer and integrator offsets before and after trim over 20 seeds | 189 s of simulation |
| `sar` | `signoff sim signoff/lane.toml sar --corner slow` | SAR conversions and the comparator offset over 20 seeds | 122 s of simulation |
| `noise`, `la_zero`, `dcoc_step` | `signoff sim signoff/lane.toml dcoc_step --corner slow` | Front-end noise, LA zeroing residual, offset loop step | |
| `logic` | `make logic` | The RTL cases in Verilator around the model, and the reset test in Icarus | |
| `flow` | `make flow` | The logic through the stock OpenROAD flow for asap7, timed at the slow and fast Liberty corners with a 5 % derate | 1604 s |
| Block decks | `python3 scripts/block_corner.py benches/blocks/DECK.sp CORNER` | One block deck at a corner's models, supply, temperature and passive scales | |
| PRBS31 stretch | `make lane31` | The lane on the stretch of PRBS31 with its 31-bit runs at fast and slow | two lane runs |
| Dice | `make dice_survey`, `make -j4 dice` | Trim searches on dice 1 to 20, then the lane of each die of `DICE` (9, 4, 19 and 10) at its own trims | 290 to 358 s a die |
| Wire load | `make wire2x`, `make wire2x_blocks CORNER=slow` | The lane at 1x and 2x wire load at every corner, or one block's load doubled at a time | 384 to 496 s a lane |
| Crossed corners | `make crossings` | Block decks, `noise`, `la_zero`, `lane` and `balance` at the four crossings | |
| SAR sweep | `make sar_sweep CORNER=slow` | SAR conversions at 5, 50 and 300 µA | |
| Plots | `make plots` | The runs behind every plot of `doc/`, then the plots | three model runs, two lane runs and the flow |

`make lane31` reads `bit_errors` and the eye in each run. The model agreement row is of the repeated PRBS7
and stays unmeasured on this pattern, so `signoff sim` exits 1 there and make goes on. `make wire2x` and
`make crossings` write `doc/wire2x.md` and `doc/crossings.md` from their run folders.

The flow bench (`benches/flow.py`, with `flow/config.mk` and the constraints in `flow/`) runs the flow in its
own run folder, extracts the routed parasitics and times each corner with its own Liberty loaded. The demux
input delays in `flow/demux_delays.sdc` are written by `scripts/demux_delays.py` from the `clkbuf` and
`demux` decks at slow and fast. The flow's `make lvs` fails as installed, so the bench runs no LVS of the
logic.

## Sign-off

`signoff` is the project's sign-off command and a tool that the project needs. Run the short tests and then
the whole sign-off with

```
make test
```

`make test` runs the tests of the measurement code, the model and the plots, prints the open items of
`signoff/pending`, and runs `signoff run signoff/lane.toml`. It fails unless sign-off ends with SIGNOFF PASS
or SIGNOFF OPEN. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending` with its reason. The `.ci/run` of CI installs what it uses and calls `make test`.

Sign-off's fault check applies each patch of `tests/faults/` to a copy of the project and runs the row that it
names, which must then fail:

| Fault | Slip | Row that catches it |
|---|---|---|
| `ctle_zero_capacitor_decade` | CTLE zero capacitor typed as 316 fF in place of 31.6 fF | `sensitivity`, through the model's block runs |
| `la_zero_divider_mistyped` | One LA zeroing divider resistor typed as 28 kΩ in place of 2.8 kΩ | `la_zero_residual` |
| `sar_reading_wraps` | The SAR reading summed without its saturation at the top code | `logic_bench` (case 20) |
| `route_first_iteration` | Detailed routing of the logic stopped after its first pass (iteration 0) | `flow_route` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One subcircuit a block, and `lane.sp`, which wires the lane and is included by the benches |
| `benches/` | The command benches `lane`, `model`, `balance`, `offset`, `sar`, `logic` and `flow`, the `noise`, `la_zero` and `dcoc_step` decks, and block decks in `benches/blocks/` |
| `flow/` | The OpenROAD flow configuration of the logic and its constraints |
| `scripts/` | Corner runs of the block decks, the wire load and crossed-corner sweeps with their reports, the demux delays of the flow, and the plots |
| `benches/standins/` | Behavioural stand-ins used while the lane was first closed, never by sign-off |
| `rtl/`, `tb/logic/` | The logic, its cocotb cases, the training harness that the model and lane benches call, and the reset test |
| `model/` | The bit-by-bit model: APD gain and noise, pulse response, limiting amplifier, BER, the lane model around the logic, PRBS and trim searches, and the corner parameters |
| `rxlane/` | Measurement code of the benches: bit recovery, eye and power, block runs of the model, offset and balance methods, dice |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement code, the model and the plots, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, model, design review, design failures, wire load and crossed corners, and plots |
