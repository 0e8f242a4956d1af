# Bit-by-bit model

The model estimates the lane's error rate from block simulations made at the same corner. It
takes the pulse response of the front end and chain, the LA's DC transfer and the input noise
from transistor runs, adds the photodiode's shot noise, the slicer's residual offset and
sampling jitter, and sums Gaussian tails over every bit of the PRBS7 pattern. Every rate it
gives is an estimate from a 127-bit pattern, never a count of errors.

You run it at one corner with

```
signoff sim signoff/lane.toml model --corner slow
```

## Block runs

`rxlane/blocks.py` writes and runs these decks in the run folder, two at a time.

| Deck | What it gives |
|---|---|
| `load` | Input capacitance of both slicers and the `dcoc` sense pair, the mean of the clock's two states |
| `pulse_large`, `pulse_small` | Response at the CTLE and LA outputs to one 62.5 ps bit of 50 µA and of 5 µA, photodiode pole, junction and pad included, CTLE code 01, and the chain gain at 500 MHz and 100 MHz |
| `la` | LA differential DC transfer about the CTLE output common mode |
| `noise` | Input noise at 50, 125, 200 and 300 µA of sink current, at the S2D output (the `noise` deck's method) and at the LA output, and the `lpf` noise from 1 kHz to 10 GHz |
| `dcoc` | `lpf` against sink current, the SAR string LSB and the loop crossover |
| `fetrim` | Sink current minus photocurrent at every front-end trim code, where the netlist holds `fetrim` |
| `slicer_noise` | Slicer input noise density in its integration phase and the length of that phase |
| `comparator/comparator_sweep` | SAR comparator preamplifier balance, gain and input noise at the `lpf` of the operating current |
| `comparator/comparator_staircase` | SAR comparator threshold from one decision a clock on a string staircase across that balance |
| `noise_blocks` | At the operating sink current and each CTLE code: the chain gain at 500 MHz, the S2D output noise over the S2D gain to 16 GHz, the LA output noise spectrum to 100 GHz with every device's total, and the transfer from the pad to the LA output |

The comparator runs and `noise_blocks` follow the others, because the comparator's `lpf` level
comes from the `dcoc` transfer at the operating sink current and `noise_blocks` runs at that current.

`noise_blocks` sums the device totals in power by instance (`tia`, `replica`, `s2d`, `ctle`, `la`,
`dcoc`, `bias`, and `bench` for anything else) into `model.noise_by_code`, one entry a code (z1·2 + z0).
The bench fails when the instances do not give the printed total within 1 % or when a noise line does
not read. ngspice lists each device's generators under the device's name with a suffix such as
`_thermal` or `_id`, and these are left out so that no device counts twice.

| Key | Meaning |
|---|---|
| `chain_mid_ohm` | Chain gain from the pad to the LA output at 500 MHz |
| `slicer_noise_v` | LA output noise integrated to where the chain is 20 dB down, weighted by the slicer's aperture (sinc²), V rms |
| `plain_noise_v` | The same without the aperture's weight |
| `shot_bandwidth_hz` | Noise bandwidth of white current at the pad, through the APD pole and the chain to the LA output, over `chain_mid_ohm` squared, to the same stop and with the same weight |
| `stop_hz`, `aperture_s` | Where the chain is 20 dB down from its midband, and the slicer's aperture |
| `input_noise_a` | `slicer_noise_v` over `chain_mid_ohm` |
| `blocks_v` | Each instance's share at the LA output, V rms, scaled to the weighted total |
| `front_input_noise_a` | S2D output noise to 16 GHz over the S2D gain at 500 MHz |
| `boost_share` | (Power of `tia`, `replica`, `s2d`, `dcoc` and `bias` at the LA output - (`front_input_noise_a` · `chain_mid_ohm`)²) / `slicer_noise_v`² |

The bench prints these at the trained CTLE code as `noise_slicer_mv`, `noise_input_ua`,
`noise_<block>_mv`, `noise_<block>_pct` (share of the power) and `noise_boost_share_pct`.

The `dcoc` sink stays in place in every deck. A bench loop sets the sink to the photocurrent
through the `dcoc`'s own integrator, so the operating point needs no search, and the loop is
far too slow to answer a single bit. The nominal slicer and `dcoc` trim tables and the `lpf`
drift per mV of integrator input come from the offset method in `rxlane/offset.py`. The results are written as `corner_parameters_CORNER.json`
in the run folder, which the training harness in `tb/logic/training.py` reads.

## Equations

The APD gain follows the Miller form of `model/apd.py`, with the reverse voltage 4.084 V + 23 mV · code.
Each bit level carries shot noise 2qM²F·I_p·B_n with F = kM + (1 - k)(2 - 1/M), k = 0.02 and I_p the
unmultiplied photocurrent of that level. B_n is the shot-noise bandwidth of the CTLE code (`shot_bandwidth_hz`),
because the shot noise enters at the pad and passes the APD pole and the chain as the circuit noise beside it
does; a chain flat to the APD's 3.5 GHz pole gives π/2 times the pole. The optical levels are set by the
average power and a 6 dB extinction ratio.

The rates stand on transistor runs at the levels of the power they are quoted at, with the `dcoc` sink held
at the levels' average. A step run steps the photocurrent from the zero level to the one level and another
from the one level to the zero level at the pair's CTLE code (`rated_N_rise` and `rated_N_fall` in the run
folder's `rated/`), and each bit of the pattern is built from the step of its own edge (`model.pulse.edge_wave`).
A pattern run drives the 127-bit PRBS7 pattern itself after a 24-bit prefix of its own last bits and keeps one period
(`rated_N`). The CTLE output, per ampere of swing, shifted so that the LA's output averages zero as
the offset loop holds it, then passes the LA's pole and delay and the slicer's aperture. Errors are counted
there, at the LA input, because the LA's limiting keeps the sign that its input already has. Another power or
code scales the run by its own swing. The circuit noise at the slicer at the CTLE code (`noise_by_code`,
input-referred) and the shot noise reach the LA input through the chain's midband gain over the LA's
small-signal gain, and the slicer's noise and the threshold offset are referred back to it through that gain.
The threshold offset is the worse slicer's residual after its binary trim plus the `dcoc` residual, both from
the nominal tables with no mismatch, and both signs are evaluated. Jitter of 0.01 UI rms adds to each bit's
noise through the slope of that bit's waveform.

The bench screens every pair of searched bias code and trained CTLE code among the 20 seeds on step runs at
the levels of a first estimate of the sensitivity, and quotes the worst pair from pattern runs at a power
within 0.5 dB of the sensitivity that the run itself gives, found in up to four runs. The code of best
sensitivity comes from a sweep of codes 230 to 255 on the step run at the middle seed's code. The search runs
again at -17 dBm over the 20 seeds, every pair is screened on step runs at the -17 dBm levels, and the timing
margin is the worst pair's on a pattern run. The bench also prints the small-signal figures of the earlier
model (`sensitivity_small_signal_dbm`, `timing_margin_small_signal_ui`), which take the 5 µA pulse at the LA
output scaled to any power, and each step run's rising and falling CTLE peaks against the small-signal
pulse's, which show the compression at its levels.

The slicer's decision noise comes from the `slicer_noise` deck, because ngspice's devices are
silent in transient. With the clock held in evaluate and the latch nodes `dn` and `dp` held at
the supply, the input pair carries its integration current, and a `.noise` run gives the
input-referred density S from 300 MHz to 3 GHz, where it is white. A free slicer with balanced
inputs gives the integration time T from the clock's mid edge until `dn` and `dp` have fallen
by 0.2 V, about the pmos threshold, where the latch's pmos pair turns on and regeneration takes
over. Integrating white noise for T passes a bandwidth of 1/(2T), so the decision noise is
S·(2T)^-1/2. It is referred to the TIA input through the chain gain at 500 MHz.

The SAR comparator's threshold (`sar.offset_v`, `lpf` minus string at the flip) comes from the
comparator alone, without mismatch, at the `lpf` of the operating sink current. A DC sweep
finds where its preamplifier balances, and a staircase of six string steps of 0.8 mV about
that point, one firing a 500 MHz clock, brackets the flip. A staircase that stops the solver
runs again by trapezoidal integration in place of gear, and then with wider steps, and sign-off
voids that run because its output reports the stopped transient. The reading noise (`sar.noise_v`) is the `lpf` noise and the comparator's input noise in quadrature. The
comparator's figure is the preamplifier's output noise from 1 kHz to 100 GHz over its DC gain,
with the latch in reset, because the latch samples that output. The latch's own noise,
divided by the preamplifier gain, and the string's own noise are left out.

For a bit b at sampling phase t the error probability is Q(s/σ₁) for a one and Q(-s/σ₀) for a
zero, where s is the signal minus the offset and σ the level's noise. The BER at t is the mean
over the 127 bits.

| Figure | Definition |
|---|---|
| `sensitivity_dbm` | Average power at which the best phase reaches 1e-12, at the worst seed's code searched at -20 dBm |
| `timing_margin_ui` | Width of the bathtub at 1e-12 and -17 dBm, the smaller at the lowest and highest codes searched at -17 dBm |
| `best_code` | Code of the lowest sensitivity over codes 230 to 255 |
| `search_code_error` | Distance of the worst seed's code searched at -20 dBm from `best_code`, in codes |
| `search_time_us` | Longest search of the 20 seeds |
| `eye_height_mv` | Noiseless eye at the slicer input for the lane's 50 µA drive |

The bench prints two forms of M_opt = (i_n²/(q·k·R·P_in·B_n))^(1/3) beside the sweep:
`optimum_code` with the front end's noise (the `noise` deck's figure with the sink, solved together
with the sink current that M_opt sets at -20 dBm), and `rule_mopt_code` with the noise at the slicer,
which the search limit rule of the datasheet uses (`rule_limit`).

The noiseless eye is built from the 50 µA CTLE pulse, passed through the LA's DC transfer and
then through one pole and delay fitted to the two small pulses. It is measured as the `lane`
bench measures the transistor eye, lowest one minus highest zero at the best delay.

## Assumptions

Without `fetrim` in the netlist the front-end trim table is a
line of 2.5 µA a code, and without the offset method the trim tables are lines with zero
offset. The bench prints a line for each of these.

A pulse run at one power stands for powers within 0.5 dB of it, and the code sweep scales one
run's pulse over codes whose swing differs by up to a factor of 2.3. The superposed pulses follow
an isolated bit exactly and overstate long runs where the chain compresses. The LA's own limiting
is left out of the error count, so its shorter memory after a limited run is not credited.

## Plots

`make plots` runs the model bench at every corner and the lane at slow, and draws from them the
noiseless eye and the -17 dBm bathtub at slow (`scripts/plot_model.py`), the sensitivity against
bias code at each corner with the searched and best codes marked (`scripts/plot_sweep.py`) and
the noise at the slicer by block at slow (`scripts/plot_noise.py`). Each title names the commit.
