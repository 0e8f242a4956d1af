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

Every figure below is from schematic transistors (no layout exists yet) and names the bench that made it.
The runs were made on 2026-12-20 with the committed netlists.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 bit errors at 16 Gb/s | 0 in 128 bits | 0 in 128 bits | 0 in 128 bits | 0 in at least 127 | `lane` bench |
| Eye width at the slicer input | 0.94 UI | 0.924 UI | 0.956 UI | at least 0.55 UI at slow | `lane` bench |
| Eye height at the slicer input, differential | 416.6 mV | 299.5 mV | 386.5 mV | at least 60 mV at slow | `lane` bench |
| Energy per bit, block by block with clock buffers | 0.238 pJ/b | 0.194 pJ/b | 0.305 pJ/b | at most 0.6 pJ/b at typical (stretch) | `lane` bench |
| Front-end input noise to 16 GHz | | 1.54 µA rms | | at most 3.5 µA at slow | `noise` deck |
| LA residual with `zero` asserted and 75 mV of input offset | | 0.049 mV | | at most 1 mV | `la_zero` deck |
| Logic bench, failed cases of 11 | 0 | | | 0 | `logic` bench |
| Outputs unknown after reset in Icarus | 0 | | | 0 | `logic` bench |

A bench at a corner is run with `signoff sim signoff/lane.toml BENCH --corner CORNER`, and the logic bench,
which has no corner, with `signoff sim signoff/lane.toml logic`. The lane figures are from 128 simulated bits
at each corner.

The lane runs the APD at bias code 249 (M = 22.7), where the logic bench's search stops at -20 dBm on the
typical model, with every trim at zero because the lane has no mismatch yet. The drive is the same
16.7/66.7 µA at every code, so the code sets only the optical power that the printed figures refer to. Its eye is shown in
`doc/eye_tt.png`. The model rows, the offset bench, the crossed corners and the flow are not built yet and stand in
`signoff/pending` with their reasons, together with the block budgets that are still missed. The datasheet (`doc/datasheet.md`) gives the block figures and
the power of each block.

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
