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

Every figure below is from schematic transistors or from the model built on their block runs (no layout
exists yet), and names the bench that made it. A bench at a corner is run with
`signoff sim signoff/lane.toml BENCH --corner CORNER`, and the logic bench, which has no corner, with
`signoff sim signoff/lane.toml logic`. The runs were made on 2026-12-20 and 2026-12-21 from the committed
netlists and logic.

| Figure | Typical | Slow | Fast | Limit | Source | Run |
|---|---|---|---|---|---|---|
| PRBS7 bit errors at 16 Gb/s | 0 in 128 bits | 0 in 128 bits | 0 in 128 bits | 0 in at least 127 | schematic | `lane` |
| Eye width at the slicer input | 0.892 UI | 0.864 UI | 0.948 UI | at least 0.55 UI at slow | schematic | `lane` |
| Eye height at the slicer input, differential | 368.9 mV | 284.2 mV | 339.2 mV | at least 60 mV at slow | schematic | `lane` |
| Model eye height against the transistor eye | 0.14 % | 1.6 % | 0.15 % | at most 20 % | model and schematic | `lane` |
| Peak-to-peak `lpf` at the SAR input over the compared bits | 0.0053 LSB | 0.0009 LSB | 0.0126 LSB | at most 0.1 LSB | schematic | `lane` |
| Energy per bit, block by block with clock buffers | 0.246 pJ/b | 0.200 pJ/b | 0.314 pJ/b | at most 0.6 pJ/b at typical (stretch) | schematic | `lane` |
| Sensitivity at an estimated BER of 1e-12 | -22.19 dBm | -21.76 dBm | -22.29 dBm | at most -20 dBm (-22 stretch) | model | `model` |
| Timing margin at an estimated BER of 1e-12, -17 dBm | 0.656 UI | 0.531 UI | 0.703 UI | at least 0.25 UI | model | `model` |
| Searched code from the code nearest M_opt, worst of 20 seeds | 2 | 1 | 1 | at most 2 | model and RTL | `model` |
| Search time at -20 dBm, worst of 20 seeds | 227.1 µs | 224 µs | 224 µs | at most 500 µs | model and RTL | `model` |
| Input noise with the `dcoc` sink, M_opt code at -20 dBm | 1.70 µA, 251.5 | 1.76 µA, 251.7 | 1.76 µA, 251.6 | | schematic | `model` |
| Slicer offset after trim, worst of 2 slicers and 20 seeds | 2.85 mV | 2.43 mV | 3.15 mV | at most 10 mV | schematic | `offset` |
| Slicer offset before trim, same seeds | 65.9 mV | 68.0 mV | 65.9 mV | (stretch, reported) | schematic | `offset` |
| `dcoc` integrator offset after and before trim, 20 seeds | 0.95, 18.9 mV | 1.06, 20.2 mV | 1.27, 20.9 mV | (stretch, reported) | schematic | `offset` |
| Front-end seeds left unbalanced after training, of 20 | 0 | 0 | 0 | 0 | schematic | `balance` |
| Largest LA offset after training, 5 and 300 µA | 1.36 mV | 4.03 mV | 1.50 mV | at most 10 mV | schematic | `balance` |
| Lowest `lpf` at 5 µA after training | 5.41 LSB | 5.29 LSB | 4.99 LSB | at least 4 LSB | schematic | `balance` |
| SAR comparator offset, worst of 20 seeds | 2.50 LSB | 3.69 LSB | no figure | at most 2 LSB | schematic | `sar` |
| Front-end input noise to 16 GHz (TIA and S2D) | | 1.54 µA rms | | at most 3.5 µA at slow | schematic | `noise` |
| LA residual with `zero` asserted and 75 mV of input offset | | 0.049 mV | | at most 1 mV | schematic | `la_zero` |
| Logic bench, failed cases of 14 | 0 | | | 0 | RTL and model | `logic` |
| Outputs unknown after reset in Icarus | 0 | | | 0 | RTL | `logic` |

Every model rate is an estimate over the 127-bit PRBS7 pattern from Gaussian tails per bit, with the input
noise of the table, shot noise with excess noise at the searched gain, an assumed 1 mV rms of slicer noise,
the slicer and `dcoc` residuals after their nominal trims and 0.01 UI rms of jitter. The lane compares 128
bits after a 32-bit preamble at each corner, which proves no error rate.

The figures of the `lane`, `model`, `offset` and `balance` benches are from the whole sign-off run
(`signoff run signoff/lane.toml`) of a clean clone at commit 9def115 on 2026-12-21, which ended in SIGNOFF OPEN;
the later commits change only the `sar` bench and documents. The SAR figures come from the `sar` bench's own
runs before that, because in that sign-off run every conversion of the `sar` bench failed to load its logic
image (see `signoff/pending`). With the doubled wire load at slow the lane gave 0 errors in 128 bits,
0.864 UI and 288.2 mV. The lane runs at the codes that training found on
the model of its own corner: the lane bench runs the
model's block runs, then the RTL training in Icarus on them at -20 dBm (seed 1), and then the transistor deck
at the bias, `dcoc`, front-end and slicer trims that it found. The drive is the same 16.7/66.7 µA at every
code, so the bias code sets only the optical power that the printed figures refer to. Every mismatch bench
draws 15 mV of threshold sigma for every transistor, each instance its own draw, over seeds 1 to 20. 

The transistor eye at slow is in `doc/eye_slow.png`, the model's eye at slow and its bathtub at -17 dBm
are in `doc/model_eye_slow.png` and `doc/model_bathtub_slow.png`, and a training trace at typical in `doc/training_tt.png` (`make plots` makes
them again). The datasheet (`doc/datasheet.md`) gives the block figures and the power of each block, and
`doc/model.md` describes the model. What is not met or not built yet stands in `signoff/pending` with its
reason, among it the SAR comparator's offset, the crossed corners, the OpenROAD flow and the planted faults.

## Set-up

The project needs these tools on the path: ngspice 45, Icarus Verilog 13, Yosys, and `signoff`, the
project's sign-off command. It also needs the ASAP7 kit under `$PDK_ROOT` and the Python packages of
`requirements.txt`. `.ci/run` installs the packages on a clean machine.

Run the transistor lane at the typical corner and print its figures:

```
make lane
```

Run the short tests and then the whole sign-off:

```
make test
```

`make test` runs the tests of the measurement code and the model, prints the open items of
`signoff/pending`, and runs `signoff run signoff/lane.toml`. It fails unless sign-off ends with SIGNOFF PASS
or SIGNOFF OPEN. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`, which is the case today.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One subcircuit a block, and `lane.sp`, which wires the lane and is included by the benches |
| `benches/` | The command benches `lane`, `model`, `balance`, `offset`, `sar` and `logic`, the `noise` and `la_zero` decks, and block decks in `benches/blocks/` |
| `benches/standins/` | Behavioural stand-ins used while the lane was first closed, never by sign-off |
| `rtl/`, `tb/logic/` | The logic, its cocotb cases, the training harness that the model and lane benches call, and the reset test |
| `model/` | The bit-by-bit model: APD gain and noise, pulse response, limiting amplifier, BER, and the corner parameters |
| `rxlane/` | Measurement code of the benches: bit recovery, eye and power, block runs of the model, offset and balance methods, trim searches |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design failures and plots |
