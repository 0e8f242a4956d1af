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
Python.

## Results

Every figure below is from schematic transistors, from the model built on their block runs, or from the
routed logic (no layout of the analog blocks exists yet). Each comes from the sign-off run of `.ci/run` on a
clean clone of commit cc2b895, pinned to two CPUs, on 2026-12-23 (80 minutes). That run's verdict was
SIGNOFF FAIL, because the planted CTLE fault stopped the model bench at slow before it printed a
sensitivity; commit c0baa6b makes that bench print the top of its power range there, which moves no figure
below. The sign-off run of a clean clone of commit 761ac28, pinned to two CPUs with an empty HOME, ended
SIGNOFF OPEN with exit 0, 26 of 27 rows met (`sar_offset` pending) and all four planted faults caught, in
95:15 and 178 CPU minutes; the faults took 24 minutes of it, most of them the planted CTLE fault's model
runs at three corners. A bench at a corner is run with `signoff sim signoff/lane.toml BENCH --corner CORNER`, and the logic
and flow benches, which have no corner, with `signoff sim signoff/lane.toml logic` and `make flow`.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 bit errors at 16 Gb/s | 0 in 128 bits | 0 in 128 bits (2x wire: 0) | 0 in 128 bits | 0 in at least 127 | sign-off run, cc2b895 |
| Eye width at the slicer input | 0.872 UI | 0.964 UI (2x wire: 0.964 UI) | 0.936 UI | at least 0.55 UI at slow | sign-off run, cc2b895 |
| Eye height at the slicer input, differential | 463.2 mV | 312.2 mV (2x wire: 305.7 mV) | 435.2 mV | at least 60 mV at slow | sign-off run, cc2b895 |
| Model eye height against the transistor eye | 1.23 % | 4.03 % (2x wire: 2.66 %) | 0.41 % | at most 20 % | sign-off run, cc2b895 |
| Energy per bit, every analog block with clock buffers | 0.250 pJ/b | 0.204 pJ/b | 0.321 pJ/b | at most 0.6 pJ/b at typical (stretch) | sign-off run, cc2b895 |
| Energy per bit with the routed logic (vectorless, 1.81 mW at 16 Gb/s) | 0.363 pJ/b | | | | sign-off run, cc2b895 |
| Peak-to-peak `lpf` at the SAR input | 0.0137 LSB | 0.0026 LSB | 0.0297 LSB | at most 0.1 LSB | sign-off run, cc2b895 |
| Bias code and CTLE code of the lane run | 251, 01 | 250, 00 | 251, 01 | | sign-off run, cc2b895 |
| Sensitivity at an estimated BER of 1e-12, worst pair of searched and trained codes | -20.79 dBm | -20.96 dBm | -21.60 dBm | at most -20 dBm (-22 stretch, missed) | sign-off run, cc2b895 |
| Timing margin at an estimated BER of 1e-12, -17 dBm, worst pair | 0.500 UI | 0.344 UI | 0.594 UI | at least 0.25 UI | sign-off run, cc2b895 |
| Searched code from the code of best sensitivity, worst of 20 seeds | 0 (251 against 251) | 2 (250 against 252) | 1 (251 against 252) | at most 2 | sign-off run, cc2b895 |
| Search time at -20 dBm, worst of 20 seeds | 235.1 µs | 235.1 µs | 235.1 µs | at most 500 µs | sign-off run, cc2b895 |
| CTLE code chosen by training on the model, of 20 seeds | 01 (18 seeds) | 00 (11 seeds) | 01 (20 seeds) | | sign-off run, cc2b895 |
| Noise at the slicer referred to the pad, its shot-noise bandwidth and M_opt code at -20 dBm | 3.57 µA, 13.7 GHz, 252.0 | 2.79 µA, 7.2 GHz, 252.2 | 3.67 µA, 11.6 GHz, 252.4 | | sign-off run, cc2b895 |
| Slicer decision noise | 3.73 mV | 4.52 mV | 3.52 mV | | sign-off run, cc2b895 |
| Slicer offset after trim, worst of 2 slicers and 20 seeds | 2.59 mV | 2.49 mV | 3.47 mV | at most 10 mV | sign-off run, cc2b895 |
| Slicer offset before trim, same seeds | 65.6 mV | 68.2 mV | 65.2 mV | (stretch, reported) | sign-off run, cc2b895 |
| `dcoc` integrator offset after and before trim, 20 seeds | 0.95, 18.9 mV | 1.06, 20.2 mV | 1.27, 20.9 mV | (stretch, reported) | sign-off run, cc2b895 |
| Front-end seeds left unbalanced after training, of 20 | 0 | 0 | 0 | 0 | sign-off run, cc2b895 |
| Largest LA offset after training, 5 and 300 µA | 6.24 mV | 5.06 mV | 5.68 mV | at most 10 mV | sign-off run, cc2b895 |
| Lowest `lpf` at 5 µA after training | 5.10 LSB | 5.41 LSB | 5.02 LSB | at least 4 LSB | sign-off run, cc2b895 |
| Zeroed LA output residual with mismatch, worst seed | 0.060 mV | 0.198 mV | 0.040 mV | | sign-off run, cc2b895 |
| SAR comparator offset, worst of 20 seeds | 1.80 LSB | 1.85 LSB | 2.07 LSB (misses) | at most 2 LSB | sign-off run, cc2b895 |
| Front-end input noise to 16 GHz (TIA and S2D) | | 1.25 µA rms | | at most 3.5 µA at slow | sign-off run, cc2b895 |
| LA residual with `zero` asserted and 75 mV of input offset | 0.0036 mV | 0.057 mV | 0.0014 mV | at most 1 mV | sign-off run, cc2b895 |
| Logic bench, failed cases of 30 | 0 | | | 0 | sign-off run, cc2b895 |
| Setup and hold slack of the routed logic, 5 % derate | | 26.8, 52.0 ps (SS Liberty) | 134.8, 14.9 ps (FF Liberty) | at least 0 | sign-off run, cc2b895 |
| Detailed routing violations of the logic | 0 | | | 0 | sign-off run, cc2b895 |
| PRBS7 bit errors at -17 dBm, code searched there | 0 in 128 bits (code 249, CTLE 01) | 0 in 128 bits (code 249, CTLE 00) | 0 in 128 bits (code 249, CTLE 01) | 0 in at least 127 (project row) | sign-off run, cc2b895 |
| Eye width and height at -17 dBm | 0.912 UI, 832.5 mV | 0.936 UI, 761.3 mV | 0.956 UI, 841.3 mV | (stretch, reported) | sign-off run, cc2b895 |

Commit c84aafb moved the offset loop and the CTLE step's rule, and its figures stand apart from the table
until the next sign-off run. The loop's -3 dB point through the step bench's front-end stand-in at 121 µA is
1.498, 0.712 and 2.470 MHz at typical, slow and fast with no peaking (project rows `dcoc_bandwidth` and
`dcoc_peaking`, `signoff sim signoff/lane.toml dcoc_step`). `make lane31` on a clean clone carries the stretch
of PRBS31 with its 31 ones and 28 zeros with 0 errors in 128 bits at fast (0.996 UI, 437.1 mV) and slow
(0.992 UI, 342.8 mV). The model bench gives -20.78, -20.97 and -21.55 dBm at typical, slow and fast. The lane at
typical (`signoff sim signoff/lane.toml lane --corner tt`, at commit 054c4a8) trains to CTLE code
00 and gives 0 errors in 128 bits, 0.968 UI and 457.2 mV, 2.6 % from the model. The logic bench passes 29 of
its 30 cases; case 4 is a listed miss (`logic_case04_odd_stop`).

`make dice` runs the transistor lane of dice at typical, each transistor of each lane instance its own
15 mV threshold draw, at the trims that the front end's and the slicers' searches find on that die's own
copies of its blocks (`rxlane/die.py`; Datasheet, Dice). Dice 9, 4, 19 and 10, the worst of `make
dice_survey` over dice 1 to 20 for LA offset after training, untrimmed slicer offset, slicer code and
integrator offset, each give 0 errors in 128 bits; their eyes are 287.6 to 425.2 mV against 457.2 mV without
mismatch, so the model of matched blocks overstates two of them by more than 20 % (`die_model_agreement`).

The largest LA offset after training rose from 1.28, 2.58 and 1.74 mV in the sign-off run of commit aa23fd0
to 6.24, 5.06 and 5.68 mV, within its 10 mV limit. It comes with the CTLE's band-limit gate capacitors: the
balance bench at typical with the CTLE netlist of commit 8f51402 in place gives 1.28 mV (balance bench on a
copy of commit 31982a1); by what mechanism those capacitors, which carry mismatch as every transistor does,
move the offset is not run down.

The lane runs at the codes that training found on the model of its own corner, CTLE codes 01, 00 and 01 at
typical, slow and fast in this run, and the `lane_margin` bench runs it at the -17 dBm levels at the bias code
that the search finds at that power. `make wire2x` at commit 8339cff gives the lane at 1x and 2x wire load at every
corner and the energy of every block (`doc/wire2x.md`); no eye figure moved by more than 10 % at 2x there. The
logic bench holds 30 cases, among them one for each logic repair of the reviews of the second, third and
fourth landings (cases 17 to 30), and all 30 pass in the sign-off run of commit cc2b895. The CTLE step's
counts track the model's expected errors at every corner (cases 15 and 16).
The logic's power is OpenSTA's vectorless figure at the typical Liberty corner, with the activity that the
datasheet states, and is an estimate rather than a bound. The `sar` row misses its limit at fast, where seed
11 gives 2.07 LSB. The comparator's offset in millivolts is about that at typical, but the LSB at fast is
3.38 mV against 3.93 mV. The bench finds each seed's offset from single comparator decisions, and these
stopped the solver at no corner.

Every model rate is an estimate over the 127-bit PRBS7 pattern from Gaussian tails per bit, with the whole
chain's noise at the slicer at each CTLE code integrated to where the chain is 20 dB down and weighted by the
slicer's aperture, the APD's shot noise with excess noise at the searched gain in that code's own noise
bandwidth through the chain, the slicer noise of the table, the slicer and `dcoc` residuals after their
nominal trims and 0.01 UI rms of jitter. Every pair of searched bias code and trained CTLE code among the
20 seeds is screened, and the worst pair is quoted from the pattern itself run through the front end at the
levels of its power. The model's sensitivity is best at codes 251 to 252 and the search stops at 250 or 251,
four or five codes below the top of the bias code range. The lane compares 128 bits after a 32-bit preamble at each corner, which proves no error rate.
The lane runs at the codes that training found on the model of its own corner: the lane bench runs the
model's block runs, then the RTL training in Verilator on them at -20 dBm (seed 1), and then the transistor deck
at the bias, `dcoc`, front-end, slicer and CTLE codes that it found. The drive is the same 16.7/66.7 µA at
every code, so the bias code sets only the optical power that the printed figures refer to. Every mismatch
bench draws 15 mV of threshold sigma for every transistor, each instance its own draw, over seeds 1 to 20.

The transistor eye at slow is in `doc/eye_slow.png`, the model's eye at slow and its bathtub at -17 dBm
are in `doc/model_eye_slow.png` and `doc/model_bathtub_slow.png`, the model's sensitivity against bias code
at each corner in `doc/sensitivity_codes.png`, the noise at the slicer by block at slow in
`doc/noise_blocks_slow.png`, and a training trace at typical in `doc/training_tt.png`. `make plots` makes
them again from fresh runs and needs matplotlib besides `requirements.txt` (`pip install matplotlib==3.11.2`). The datasheet (`doc/datasheet.md`) gives the block
figures, the model's figures at each CTLE code and the registers, `doc/wire2x.md` the lane at 1x and 2x wire
load with the energy of every block, `doc/crossings.md` the benches at the crossed corners, and
`doc/model.md` describes the model. What is not met or not built yet stands in `signoff/pending` with its
reason.

## Set-up

The project needs these tools on the path: ngspice 45, Icarus Verilog 13, Verilator 5 with a C++ compiler,
Yosys, OpenROAD, and `signoff`, the project's sign-off command. It also needs the ASAP7 kit under `$PDK_ROOT`,
the stock OpenROAD flow scripts under `$FLOW_HOME` and the Python packages of `requirements.txt`. `.ci/run`
installs the packages on a clean machine.

Run the transistor lane at the typical corner and print its figures:

```
make lane
```

Run the lane at -17 dBm, with the photocurrents of that power at the bias code that training and the search
find there, at one corner (`CORNER`, typical by default):

```
make lane17 CORNER=slow
```

Run the lane on the stretch of PRBS31 with its 31-bit runs at fast and slow, the trim searches on dice 1 to 20
at typical, and the lane of each die of `DICE` (9, 4, 19 and 10 by default) at typical at its own trims
(`make -j4 dice` runs four dice at once):

```
make lane31
make dice_survey
make -j4 dice
```

`make lane31` reads `bit_errors` and the eye in each run: the model agreement row is of the repeated PRBS7
and stays unmeasured on this pattern, so `signoff sim` exits 1 there.

Run the lane at every corner at 1x and 2x wire load, the lane with one block's wire load doubled at a time,
the block decks and benches at the crossed corners, and the SAR conversions at 5, 50 and 300 µA (`CORNER`
picks the corner of the last two, typical by default):

```
make wire2x
make wire2x_blocks CORNER=slow
make crossings
make sar_sweep CORNER=slow
```

`make wire2x` and `make crossings` write `doc/wire2x.md` and `doc/crossings.md` from their run folders.

Take the logic through the stock OpenROAD flow for asap7 to detailed routing, and time the routed layout at
the slow and fast Liberty corners with a 5 % derate:

```
make flow
```

The flow bench (`benches/flow.py`, with `flow/config.mk` and the constraints in `flow/`) runs the flow in its
own run folder, extracts the routed parasitics and times each corner with its own Liberty loaded. The demux
input delays in `flow/demux_delays.sdc` are written by `scripts/demux_delays.py` from the `clkbuf` and
`demux` decks at slow and fast. The flow's `make lvs` fails as installed, so the bench runs no LVS of the
logic, and neither does sign-off for a configuration of kind `models`.

Run the short tests and then the whole sign-off:

```
make test
```

`make test` runs the tests of the measurement code and the model, prints the open items of
`signoff/pending`, and runs `signoff run signoff/lane.toml`. It fails unless sign-off ends with SIGNOFF PASS
or SIGNOFF OPEN. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`. The `.ci/run` of a clean clone at commit aa23fd0 with an empty HOME, pinned to two CPUs
(`taskset -c 0,1 env NUM_CORES=2 bash .ci/run`), met 26 of its 27 specification items, with `sar_offset`
pending, and took 70 minutes and 137 CPU minutes (user and system), within CI's 120 minutes on a machine of two
cores. It caught three of its four faults: the model bench stopped with an error on the CTLE fault, which the
next commit repairs (design failures, Sensitivity beyond the sink's range), and the model bench then printed
0 dBm at typical and fast with the fault applied. The `.ci/run` of a clean clone at commit 50e6064, which holds that repair, with an
empty HOME on 8 cores ended SIGNOFF OPEN with the same 26 of 27 items and all four faults caught, in 24 minutes
and 149 CPU minutes.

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
| `benches/` | The command benches `lane`, `model`, `balance`, `offset`, `sar`, `logic` and `flow`, the `noise` and `la_zero` decks, and block decks in `benches/blocks/` |
| `flow/` | The OpenROAD flow configuration of the logic and its constraints |
| `scripts/` | Netlist generators of the demux, SAR string and SAR comparator, corner runs of the block decks, the wire load and crossed-corner sweeps with their reports, and the plots |
| `benches/standins/` | Behavioural stand-ins used while the lane was first closed, never by sign-off |
| `rtl/`, `tb/logic/` | The logic, its cocotb cases, the training harness that the model and lane benches call, and the reset test |
| `model/` | The bit-by-bit model: APD gain and noise, pulse response, limiting amplifier, BER, and the corner parameters |
| `rxlane/` | Measurement code of the benches: bit recovery, eye and power, block runs of the model, offset and balance methods, trim searches |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement code and the model, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, design failures and plots |
