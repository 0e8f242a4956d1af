Design failures
===============

Each failure met while the lane was built is kept here as a short note with its cause, its fix or the reason
it still stands, and the run that shows it. Figures name the bench that showed them. The history of each
change is in its commit message.

TIA
---

Bandwidth short at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sizing, with 160 fins in each inverter device and a 470 ohm feedback resistor, gave 469 ohm and
6.2 GHz at slow, below the 8 GHz of the specification. The feedback resistor loaded the inverter output, so
the loop gain was only about 5. The inverter now has 256 fins a device, the feedback resistor is 400 ohm and a
20 fF capacitor at the output places the second pole for a flat response. The slow corner then gave 415 ohm
and 9.8 GHz with no peaking.

Transimpedance low at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transimpedance was 288 ohm at fast, below the 350 ohm that the specification sets at slow, because the
feedback resistor follows ``rscale`` down to 0.8. More inverter current was not available, since the fast
corner already drew 1.41 mW of the 1.5 mW allowed. The feedback resistor went from 400 to 490 ohm with
``Cshape`` left at 20 fF (0, 5, 10, 30 and 40 fF gave less slow bandwidth or some peaking).
``scripts/block_corner.py benches/blocks/tia_ac.sp`` at commit cc2cb6b gives 358 ohm and 20.0 GHz at fast,
444 ohm and 14.0 GHz at typical and 519 ohm and 9.0 GHz at slow, with no peaking and the power unchanged. The
chain from the pad to the LA output gained about 24 %, so the ``dcoc`` integrator capacitor went from 17 to
21 pF and the front-end stand-in of ``benches/blocks/dcoc_step.sp`` from 8.5 to 10.6 kohm (Supply power gives
the later 20 pF).

S2D
---

Gain limited by the load drop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first stage used plain resistor loads and gave a gain of 1.78 at typical. With resistors alone the gain is
at most the pair's gm/I times the DC drop across the load, and the output common mode fixes that drop. PMOS
current sources now carry about three quarters of the pair current, so the resistors set the gain without
setting the drop.

Output common mode outside 0.45 to 0.55 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Resistors to the supply alone put the output common mode at the supply minus a drop that moves with
``rscale``, and with the supply at 5 % and ``rscale`` at 20 % no drop fits 0.45 to 0.55 V at both slow and
fast. Each output now has a pull-up and a pull-down resistor that divide the supply to 0.79, a ratio that
``rscale`` does not move. The output common mode is 0.45 to 0.55 V at every corner over the whole input range.

Tail current following the input common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tail runs at 0.12 V, below its saturation voltage, so its current moves from 420 to 550 µA at slow as the
input common mode goes from 0.30 to 0.40 V. With load sources biased from ``ibias`` alone the output common
mode moved by 43 mV over that range. The load sources are now biased by a copy of one side of the pair and its
tail at the same current density, driven from the low-passed reference, and the shift is 21 mV at slow.

Bandwidth measured with the source impedance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bench took the bandwidth from the series test source, so the TIA output impedance was counted in the
stage response. It read 20.9 GHz at slow where the stage gives 30.8 GHz, and the stage had been sized to
800 µA and 0.89 mW at fast. The bench now divides the differential output by the voltage at the stage input,
and the stage was resized to 640 µA and 0.72 mW at fast.

CTLE
----

Output common mode outside 0.45 to 0.55 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With plain resistor loads the output common mode is the supply minus the tail current times a load that moves
with ``rscale``, and no load fits 0.45 to 0.55 V at both slow and fast. PMOS sources now carry part of the
load current, set by a common-mode loop against 5/7 of the supply. The output common mode is 0.46 V at slow,
0.50 V at typical and 0.53 V at fast.

Peak ratio limited by the tail output resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 48 fins in each input device and 280 µA a side the sources sat at 0.16 V, and the tails ran near triode
with about 2.3 kohm of output resistance that shunted the degeneration. The peak over DC was 7 to 10 dB, and a
larger degeneration resistor did not raise it. Each input device now has 320 fins and each tail 560 µA, and
the peak over DC is 12.8 dB at slow with code 01 and 13.9 dB at typical.

Peak ratio at the lowest input common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed. With the input common mode at 0.45 V, the bottom of the ``s2d`` output range, the tails are
pushed toward triode and the peak over DC falls below the plan's 12 dB.

Attempt 1 added 0.45 and 0.55 V to the four codes of ``benches/blocks/ctle_ac.sp``. At commit 9d85fa6 the peak
over DC at 0.45 V is 11.49 to 11.74 dB at slow, 11.91 to 12.43 dB at typical and 11.64 to 12.86 dB at fast. At
0.55 V it is 14.70 to 15.12 dB at slow and 14.85 to 15.07 dB at typical, above the plan's 14 dB, and the DC
gain at slow falls to 0.42.

Attempt 2 moved the input pair to ``nmos_slvt`` with 2.35 kohm of degeneration. It gave at least 12.13 dB and
at most 14.42 dB everywhere, but the DC gain at slow and 0.55 V fell to 0.38 against 0.4, because with
saturated tails the DC gain follows the peak ratio (2.25 and 2.1 kohm and 700 ohm loads did no better). It was
taken back.

Attempt 3 kept ``nmos_lvt`` and gave the tails 8 fins a device at 560 µA from a local mirror of the bias line,
so that they need less drain voltage. With 2.65 kohm the ratio at 0.45 V was 12.22 to 13.76 dB and the DC gain
at least 0.408, but at the nominal common mode the ratio rose to 14.11 to 14.49 dB at slow and 14.24 to
14.52 dB at typical. It was taken back.

With any of these resistors the ratio spans about 2.3 dB over the corners, the codes and the 0.45 to 0.55 V
input range, more than the 2 dB between 12 and 14 dB. A cascode tail would raise the tail output resistance,
but the lane allows it only with a matching change in ``bias``.

LA
--

Output common mode outside 0.45 to 0.55 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Resistor loads with fixed tail currents put the output common mode outside 0.45 to 0.55 V at slow or fast,
because the loads follow ``rscale``. Each stage now takes part of its load current from PMOS sources set by a
common-mode loop against 5/7 of the supply. The output common mode is 0.47 V at slow, 0.50 V at typical and
0.52 V at fast.

First stage bandwidth
~~~~~~~~~~~~~~~~~~~~~

With 96 fins in each second-stage input device, the Miller capacitance of that pair held the first stage to
17 GHz at typical. The second pair now has 64 fins, and the first stage reaches 26 GHz at typical and 31 GHz
at slow.

Residual offset of the output short
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A transmission gate across the outputs alone left the last stage's own differential drive across the gate's
resistance, about 15 mV for 230 mV of drive through 30 ohm. While ``zero`` was asserted the second tail was
switched off and two matched sinks from ``ibias`` held the outputs at the working common mode, which left
below 0.06 mV at every corner with 75 mV of differential DC at the input. The sinks later gave way to resistor
dividers, because their mismatch left a residual of its own (next note).

Residual of the output short with mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 15 mV of threshold mismatch on every device, the zeroing sinks and the pmos sources of the second stage
drove a differential current through the output short. The balance bench read up to 20 mV at slow and 26 mV at
fast across it while ``zero`` was asserted. The slicers are trimmed with ``zero`` asserted, so each slicer
trim took in this residual and carried it as a threshold error once ``zero`` was released. In use the offset
loop drives the average of ``la_p`` and ``la_n`` to minus the integrator's trimmed offset (under 1.3 mV at
every corner on the offset bench), so the slicer trims must cancel the slicers' own offset only.

Splitting the sinks into seven instances changed nothing (attempt 1). In attempt 2 the second-stage load
sources are switched off and the sinks removed while ``zero`` is asserted, and each output is held by its load
resistor and a 2.8 kohm resistor to ground through a switch of four 8-fin instances. Only the switch mismatch,
about 0.1 mV, reaches the outputs. ``la_zero`` gives a common mode of 0.499, 0.475 and 0.523 V and a residual
of 0.0036, 0.057 and 0.0014 mV at typical, slow and fast. The switch capacitance costs 0.2 to 0.3 GHz of LA
bandwidth at typical and slow (``benches/blocks/la_ac.sp``, 16.2 and 16.6 GHz against 16.4 and 16.8 GHz).
``benches/balance.py`` on the working state after commit 8ca478c gave a worst zeroed residual of 0.069 mV
against 23.6 mV at typical and 0.045 mV against 25.6 mV at fast, with no unbalanced seed. At slow 4 of 20
seeds then ended at the sink's end stop at 300 µA, because the new device count changed the ``dcoc`` draws,
and the ``dcoc`` gained the headroom (DC offset loop, Integrator at its rail at 300 µA at slow).

Common mode while zeroing at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The zeroing sinks first matched the nominal 1 mA of the second tail. At slow the tail delivers only about
690 µA, because its drain sits at 0.11 V, so the sinks pulled harder than the tail, the PMOS sources ran out
of range and the common mode fell to 0.446 V. The sinks were set to 700 µA in total, which gave 0.47 V at
slow. The resistor dividers that later replaced them hold 0.475 V at slow.

DC offset loop
--------------

Integrator at its rail at 300 µA at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/lane.toml balance --corner slow`` (commit 6fd6e7c) left seeds 11 and 16 of 20 with the
integrator output within 50 mV of the supply at 300 µA. The nominal ``dcoc_transfer.sp`` run at slow put
``vint`` at 0.549 V there, 66 mV under the bench's limit, and the branch's 4 kohm degeneration took 0.18 V of
it. The degeneration is now 3 kohm, which puts ``vint`` at 0.501 V, and the same balance run (commit b223e3c)
left no seed unbalanced with 2.57 mV of worst LA offset. The closed loop of ``dcoc_step.sp`` moved from 0.75,
1.77 and 3.67 MHz to 0.90, 2.66 and 12.5 MHz at slow, typical and fast with no peaking. The fast figure lies
far along a shelf near -3 dB from 4 to 8 MHz (Loop bandwidth over the corners).

Gate-referred lpf cannot reach the SAR range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``lpf`` on the gate of the degenerated branch, ``lpf`` was the branch gate-source voltage plus the
degeneration drop. A slope of 0.38 LSB/µA needs about 0.45 V of degeneration drop at 300 µA, and the
gate-source voltage on top of it put 300 µA above 120 LSB at typical and above the supply at slow. The
integrator now drives the branch gate, and ``lpf`` is the degeneration voltage amplified by a resistor-ratio
amplifier (gain 3.1), so ``lpf`` is zero at zero current and tracks the SAR string resistor.

Mirror ratio moved with current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The branch current was first mirrored through a pmos diode and an nmos diode whose drain voltages differ from
the copies by up to 0.2 V, and the ratio from sink to branch moved from 9.8 at 30 µA to 7.1 at 420 µA. Two
small amplifiers that held the branch drain and the mirror drain at the sink drain voltage kept the ratio
within 8.07 to 7.98 from 20 to 420 µA at typical, but they could collapse to zero current in the lane and were
removed again (Regulated mirror collapsed to zero current).

Slope window missed
~~~~~~~~~~~~~~~~~~~

This is not fixed. The slope window (0.38 LSB/µA minimum, 300 µA inside 120 LSB) leaves 5 % for every error
together. The SAR string current and the sink current come from different mirrors of the reference, so the
slope in LSB moves by about 10 % at slow and fast.

Attempt 1. With the readout amplifier, whose offset moved by about 2 mV over its input range, and the plain
mirrors, ``benches/blocks/dcoc_transfer.sp`` gave a lowest slope of 0.34 LSB/µA at typical and 0.31 LSB/µA at
fast, and 300 µA read 136 LSB at slow.

Attempt 2 replaced the readout amplifier by a pmos copy of the branch load (Readout clamp near zero). At slow
the stacked copy has only 0.15 V across it at 300 µA, and the deck gave 0.45 LSB/µA up to 150 µA, 0.35 at
250 µA and 0.20 at 300 µA, with 300 µA at 121 LSB.

Attempt 3 gave the branch load, the sink copy and the ``lpf`` copy 8 fins a device in place of 4, to lower
their overdrive. At commit 111bc4e the deck gives a lowest slope of 0.25, 0.348 and 0.337 LSB/µA at slow,
typical and fast, and 300 µA reads 123.6, 116.4 and 110.5 LSB. It was kept for the sink range (Sink range at
slow). The ``lpf`` copy still has only 0.14 V across it at 300 µA at slow, because ``lpf`` must reach about
0.52 V there on a 0.665 V supply.

Attempt 4 added a 1.6 kohm source resistor to every sink instance and 6.4 kohm to every nmos diode instance.
It gave 0.247, 0.355 and 0.343 LSB/µA and lowered the largest sink at slow from 413 to 396 µA, so it was taken
back.

The slope falls with current mainly because the ``lpf`` copy's drain voltage falls as ``lpf`` rises. Its
low-current value moves by about 7 % either way between corners with the SAR string current (an LSB of 4.24,
3.93 and 3.38 mV at slow, typical and fast), which the ``dcoc`` cannot follow. Both causes lie outside this
block.

Sink range at slow
~~~~~~~~~~~~~~~~~~

With the branch device on ``nmos_rvt`` (Integrator gain at the smallest current),
``benches/blocks/dcoc_transfer.sp`` at commit bda9803 gave a largest sink of 385 µA at slow against 400 µA,
because the branch load's diode voltage left the branch device too little drain voltage at the top of the
range. The branch load and its two copies now have 8 fins a device in place of 4 (Slope window missed, attempt
3). At commit 111bc4e the deck gives 413 µA at slow and 419 µA at typical and fast, and the largest
``residual_spread_mv`` at slow falls from 43 to 6.8 mV.

Supply power
~~~~~~~~~~~~

``benches/blocks/dcoc_transfer.sp`` puts the block on its own supply and reports its power without the sunk
current. At commit 70024c6 it gave 0.099, 0.110 and 0.119 mW at 300 µA at slow, typical and fast and 0.116,
0.136 and 0.150 mW at the 413 to 419 µA end of the range, against 0.1 mW. About three quarters went to the
branch and its two copies, which each carry the branch current. The sink copy now carries half the branch
current into a diode of half the fins, the integrator's second stage runs at 10 µA with its zero resistor
doubled to 16 kohm, and the integrator capacitor went from 21 to 20 pF to keep the slow crossover above
0.7 MHz. At commit 0e9eaf2 the deck gives 0.083, 0.091 and 0.098 mW at 300 µA and 0.098, 0.114 and 0.125 mW at
the end of the range, with every transfer figure unchanged. The budget is met up to 300 µA, the top of the
search, and is still missed at the end of the sink range.

Miller zero in the integrator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two-stage integrator uses a Miller capacitor for more than 60 dB of DC gain. With the full pair current
folded onto the drive node, the Miller feed-forward path gave a proportional loop gain above one, and the
closed loop did not roll off near 1 MHz. The folds now copy one eighth of each side, so the capacitor is small
and the right-half-plane zero sits about ten times above the crossover. With 8.5 pF
``benches/blocks/dcoc_step.sp`` then gave 0.89 MHz at slow and 2.03 MHz at typical with no peaking.

Integrator offset and gain at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is open. The folded pair has a systematic offset of about -7.8 mV at typical, because the fold copies
work at other drain voltages than the diode loads, and the trim nulled it near code -8. At slow the residual
at the sense inputs moves by 10.5 mV between 10 and 400 µA of sink current, so a trim found at one current
does not hold across the range. A first stage of higher gain (cascoded folds) is the fix, and no such stage is
built.

Regulated mirror collapsed to zero current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the transistor lane at typical, about 1.4 ns into the data, the two amplifiers that held the branch drain
and the mirror drain at the sink voltage fell into a state with no current. The mirror drain fell, its
amplifier drove the sink gate to 1 mV, the sink turned off and the lane made 59 errors in 128 bits. Both
amplifiers are gone. The branch load and the mirror input are plain diodes built from stacked pairs of equal
devices, so every mirror carries the branch current and the sink cannot turn off while the branch conducts.
The ratio from sink to branch now moves from 9.3 at 20 µA to 7.7 at 400 µA at typical, and the model reads it
from the transfer table. The higher ratio at low current raised the loop gain, so the integrator capacitor
went from 7.5 to 8.5 pF to keep the crossover at 0.89 MHz at slow.

Readout clamp near zero
~~~~~~~~~~~~~~~~~~~~~~~

With 15 mV of threshold mismatch on every device, ``lpf`` read zero on two seeds of twenty while the sink
carried 29 and 75 µA. The readout amplifier had an input offset of about 25 mV sigma, and its output cannot go
below ground, so a positive offset hid the bottom of the transfer. The amplifier is gone, and a pmos copy of
the branch load (eight stacked pairs of 4 fins) drives ``Rlpf`` (12.4 kohm, the string's resistor type). The
copy carries no current when the branch carries none, so ``lpf`` is zero at zero current on every seed and
mismatch moves only the slope. The copy costs headroom (Slope window missed, attempt 2). ``lpf`` is a
12.4 kohm node with 4 pF, so its 50 ns time constant counts wherever the SAR comparator loads it.

Integrator gain at the smallest current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow and 5 µA of photocurrent the branch carries about 2 µA, and with an lvt branch device ``vint`` sat at
0.15 V. The integrator's second stage was then in triode, and the LA output of one seed stood at -20 mV at
5 µA against +2.6 mV at 300 µA. The branch device is now ``nmos_rvt``, which raises ``vint`` by about 70 mV at
every current (0.24 V at slow and 2 µA).

Integrator zeroed through a mismatched LA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With mismatch on every device the LA's zeroing left tens of µA of differential current through the output
short, and one seed showed -41 mV between ``la_p`` and ``la_n`` while ``zero`` was asserted. The ``dcoc`` trim
nulled that residual rather than the integrator's own offset, ran to its end on some seeds and left the LA
output at about -40 mV once ``zero`` was released. The integrator is now zeroed at its own gates. Each sense
input passes through 200 kohm and a transmission gate shorts the two gates while ``zero`` is asserted, so of a
41 mV residual only about 0.3 mV reaches the pair.

Fold mirror offset
~~~~~~~~~~~~~~~~~~

The folds copied 2 fins of each 16-fin diode load in weak inversion, and four fold devices gave the integrator
an input offset of about 20 mV sigma against a trim of ±32 mV. On the offset bench the offset before trim
reached 51.3, 52.9 and 51.8 mV over 20 seeds at typical, slow and fast, with a sigma of 22.2 to 23.0 mV,
against a nominal trim of -29.5 to +32.6 mV at typical, so seed 9 kept about +32 mV at code -32. The pair and
the diode loads are now 32 instances a side and the folds 4 each, and each diode load, fold copy and nmos turn
has a source resistor with 40 mV across it (8 kohm for the loads, 64 kohm for the copies), which halves each
mirror error. A first try with 0.1 V across the loads pushed the input pair into triode, because the trim can
double the current of one diode load. With the final circuits the balance bench trims every seed within
``dcoc`` codes -18 to 23 at every corner with no seed unbalanced (Front-end offset trim).

Trim step at the major carry
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim pulled current out of one diode load for trim0 to trim4 and out of the other for trim5, so between
codes -1 and 0 the total drawn jumped from zero to 63 units and the step was 5.7 mV in place of 1 mV (26 mV
with the first degeneration). With mismatch the trim was out of order, and seed 1 at typical read +30.2,
+56.2, +30.5 and +10.2 mV at codes 0, -1, -16 and -32 (``benches/offset.py --corner tt --seeds 1
--dcoc-codes=-32,-16,-1,0``). On the balance bench five seeds of twenty landed on code -1 with 23 to 51 mV
left at the LA output. Every bit now steers its own current to one diode load or the other through a pair of
switches, so the total drawn is constant and one code moves one unit of 0.14 µA, a nominal step of 0.96 mV at
every code at typical. A fixed 600 kohm draws four units from the right diode load to centre the folded pair's
4 mV offset, so the nominal code with ``zero`` asserted is 0 at typical.

Sink range short on some seeds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The branch copy, the nmos diode and the sink were single stacked pairs, so with their own draws the
sink-to-branch ratio spread by about 20 % at the top of the range and more in weak inversion. On one seed the
sink reached its end stop at 285 µA, and on another one front-end trim code moved ``lpf`` by about 3 LSB. They
are now 8, 4 and 16 parallel stacked pairs.

Data pattern on lpf
~~~~~~~~~~~~~~~~~~~

During PRBS7 at slow ``lpf`` moved 2.4 mV peak to peak with the bits just received, because the integrator
pair saw the full LA swing and its Miller and zero network passed the steered current to ``vint`` without
integrating it (13 mV peak to peak on ``vint``, correlation -0.97 one UI late). Two poles now keep the pattern
out, 32 MHz on each integrator gate and 100 kohm with 270 fF between ``vint`` and the branch gate (5.9 MHz at
typical). ``signoff sim signoff/lane.toml lane`` then gave an ``lpf_ripple_mv`` of 0.023 at typical and 0.009
at slow with no bit errors. These filters later moved higher (Loop bandwidth over the corners).

Sink mirror noise in the band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sink copies its diode eight times over, and with it the channel noise of the diode, the branch copy and
the branch. ``benches/blocks/dcoc_sink_noise.sp`` (sink current noise from 10 MHz to 16 GHz) gave 3.7 µA at
103 µA of sink current at typical with the plain mirrors and 2.0 µA with the split stacks, against 1.4 µA for
the TIA and S2D together. It set the input noise of the model and pushed M_opt to the top of the code range
(Logic, Search margin at every corner). A 10 kohm and 800 fF low-pass now sits between the diode and the sink
gates (20 MHz at typical), so only the sink's own channel noise and the resistor's reach the pad. The deck
gives 0.57 µA at 100 µA and 0.78 µA at 250 µA at typical, and the model bench's input noise with the sink in
place is 1.70 µA at typical.

Loop peaking with the chain's real gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/blocks/dcoc_step.sp`` closed the loop through a 2.8 kohm stand-in for the front end, while the chain
from the pad to the LA output has 8.5 kohm at typical (model bench, ``chain_gain_kohm``). With 8.5 kohm the
deck peaked by 18 dB at typical and 28 dB at fast, because the feed-forward through the Miller capacitor kept
the proportional loop gain above one past the input, branch and sink filters. A larger capacitor alone did not
help (50 pF still crossed at 7.8 MHz). An 8 kohm zero resistor in series with the Miller capacitor now cancels
that path, with 17 pF, and the deck with 8.5 kohm gives 0.80, 1.75 and 3.2 MHz at slow, typical and fast with
no peaking.

Loop bandwidth over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/blocks/dcoc_step.sp`` gave a closed-loop -3 dB point of 0.90, 2.66 and 12.46 MHz at slow, typical
and fast, with 2.0 and 4.3 dB of peaking at the crossings with R and C x1.2 at fast and x0.8 at slow. The
16 kohm nulling resistor followed ``rscale`` while the second stage's 1/gm followed the temperature, which
left a zero between 1.6 and 2.6 MHz, at the crossover, and a shelf at fast. The branch-gate and sink filters
(5.9 and 20 MHz) added phase.

The second stage now runs from a beta-multiplier constant-gm bias, so its 1/gm equals the 3.0 kohm nulling
resistor within 0.1 kohm at every corner. The branch-gate, sink and input filters moved to 400, 40 and
130 MHz, a regular-threshold second stage holds the folds balanced, and 32.2 pF centres the loop. The step
deck at commit c84aafb gives 0.712 MHz at slow and 2.470 MHz at fast at 121 µA, with the four crossings
between and no peaking (Datasheet, Offset loop and long runs).

The loop is still open over the sink current. Slow and fast lie 3.47 times apart against the window's 3.57,
because the pair's weak-inversion transconductance, the branch's partly degenerated one and the capacitor all
fall at slow (hot, R and C x1.2). At 300 µA the loop runs 1.3 times faster, 3.24 MHz at fast, outside the
window. Pending as ``review_offset_loop_bandwidth``.

Front-end offset trim
---------------------

Sink-only loop at its end stop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset loop can only sink current. With 15 mV of threshold mismatch on every device the front end (TIA
against its replica, S2D, CTLE and LA) carried an offset of about 90 µA sigma at the pad, and on nine seeds of
twenty its sign asked the sink for less than nothing. The sink then sat at zero with the LA output at -121 to
-488 mV. Two changes fix it.

The large matched devices of ``tia``, ``s2d``, ``ctle`` and ``la`` are split into parallel instances (16 for
the TIA inverters and the S2D, CTLE and LA pairs, 8 to 14 for the tails and pmos sources), so that each
averages its mismatch like one large device. An open-loop sweep of twelve seeds at typical gave 8.5, 16, 21
and 6.5 µA rms from the TIA and replica, ``s2d``, ``ctle`` and ``la`` after the split, against 33, 49, 72 and
39 µA before.

``fetrim`` corrects the rest in both signs. It is a signed 7-bit current DAC of resistors on the replica TIA
input, so its steps carry no threshold mismatch and stay monotonic at the major carry. The unit is 0.62 µA at
the replica (2.5 µA at the pad, about 0.9 LSB of ``lpf``) at typical, and the range at the pad is ±128, ±160
and ±208 µA at slow, typical and fast, which covers 5.3 to 6.6 sigma of the measured front-end offset. Its
noise, 17 nA rms at the pad, reaches the signal only through the replica output, which the S2D low-passes at
2 MHz. Training sets the trim at 5 µA, the smallest photocurrent of the search, to a target of 24 quarter LSB,
which keeps ``lpf`` at least 4 LSB above zero.

``signoff sim signoff/lane.toml balance --corner CORNER`` with the final circuits left no seed of 20
unbalanced at slow, typical and fast, with a largest LA output offset after training of 4.0, 1.4 and 1.5 mV
and a lowest ``lpf`` at 5 µA of 5.29, 5.41 and 4.99 LSB. The front-end trim codes ran from -19 to 30.

Balance bench time
~~~~~~~~~~~~~~~~~~

The balance bench took 306, 1202 and 1390 CPU s at slow, typical and fast, and the sign-off run at commit
9def115 took 1694 s at typical and 1587 s at fast, well above the few minutes a corner that the bench should
take. A point on which KLU failed both gmin and source stepping ran ngspice's transient operating point for
150 s or more before it gave up, where Sparse solved it in about 1.5 s. The decks set the optran times to
zero, so a failed point falls to Sparse at once, and ``benches/balance.py`` at typical then took 762 s (commit
8ca478c) with every seed trained to the same codes. Starting each point from the last solved one by
``.nodeset`` was dropped, because Newton from the previous trim step failed on all but two points of each
seed. The sessions now add ``gminfactor=1.5`` to ``klu noopiter`` (commit 2adf874), and the 20 seeds took 575,
417 and 527 s at typical, slow and fast with every figure of the sign-off run. The two-core run of commit
74793bd printed 231, 159 and 224 s (Sign-off run on two cores).

Lane eye after the balance changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not understood yet. With ``fetrim``, the split devices and the new ``dcoc`` in place, ``signoff sim
signoff/lane.toml lane`` gives an eye of 367.9 mV and 0.892 UI at typical and 282.8 mV and 0.860 UI at slow,
against 416.6 mV and 0.94 UI and 299.5 mV and 0.924 UI before, with no bit errors in 128 bits. The 0 degree
clock sits 5.6 ps after the eye centre at typical. The block decks of ``tia``, ``s2d``, ``ctle`` and ``la``
give the same gain, bandwidth and common mode as before at all three corners, so the change lies in how the
blocks act together in the lane. One candidate is the sink current, which no longer follows the data pattern
and so no longer restores the baseline within a few bits.

Slicer
------

Hysteresis from the SR latch load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the NAND SR latch on the regenerating nodes, a slow differential ramp flipped the output at +18 mV going
up and at -18 mV going down at typical, because the gate capacitance of the latch inputs depends on the state
held. Each regenerating node now drives its own inverter, which sees the same state at every precharge, and
the NOR latch sits behind them. The hysteresis fell below the 1 mV resolution of the ramp.

Trim step too coarse with switched capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Capacitors switched onto the pair drains moved the threshold by about 240 mV per fF near zero, so a 3 mV step
needs about 12 aF, while one minimum switch and its 0.15 fF wire estimate already gave about 11 mV and the
one-sided curve compressed by about 2.8 over the range. The trim now moves nMOS varactors between the two pair
drains, each bit loading one side and unloading the other by the same fin count, so the total load stays
constant and the threshold is linear in the code. One fixed fin centres code zero.

Varactor terminals bounced by kickback
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With minimum inverters driving the varactor terminals, code zero sat at +20 mV and the range was only ±35 mV,
because the pair drains swing by the full supply each clock and pulled the 32-fin terminal through the
inverter's on resistance. The drivers now scale with the weight they hold (1 to 16 fins), which put code zero
within 0.3 mV and restored the range.

Decision slowed by a common dip of both nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 1 mV both regenerating nodes fall together to about 0.4 V before they part, and the output path waited for
the losing node to recover, so the output settled 63 ps after the clock at typical. The set and reset
inverters now have a low trip point and the latch outputs are buffered by NOR stages that fall straight from
the opposite input. The typical figure is 42 ps.

Resolve time over its budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed. The specification's 40 ps for a 1 mV input is missed.

Attempt 1. The slicer bench gives 42 ps at typical and 55 ps at slow. The trim varactors (64 fins on each pair
drain) set most of the pair drain capacitance, and the first phase of the decision takes about 20 ps at
typical.

Attempt 2 widened the input pair and the tail from 14 to 22 fins. ``scripts/block_corner.py
benches/blocks/slicer_tran.sp`` on the working state of commit cc2cb6b gave 51.1 ps at slow and 31.4 ps at
fast, but the trim range at slow fell from 74 to 65 mV, so it was taken back.

Attempt 3, the trim pair of the next note (commit 6025ead), gave 47.3, 34.9 and 27.7 ps at slow, typical and
fast, and 46.8 ps at slow with 20-fin tails. At slow the pair drains then fall within 10 ps, and the rest is
regeneration from the common dip and the three gates to ``outp``.

Attempt 4 added 6-fin NOR latch pulldowns on ``set`` and ``reset`` to attempt 3, because the rising output
waited about 16 ps for the latch node. The full bench at slow on commit 6025ead with this edit gave 42.7 ps
with the trim figures unchanged. Attempts 3 and 4 were taken back with the trim pair (commit e2dde5d), since
40 ps at slow is still missed.

Trim step and range across corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed. The varactor trim moves the threshold in proportion to the input pair's current over its
transconductance, which rises from slow to fast.

Attempt 1. The mean step is 2.41, 2.74 and about 3.1 mV at slow, typical and fast, and the steps grow by about
10 % toward both ends of the code range. The range at slow (±74 mV) falls short of the specification's ±90 mV,
while the largest step at typical (3.1 mV, read to ±0.45 mV) and at fast exceeds 3 mV, so no single unit size
meets both.

Attempt 2 (commit 6025ead) replaced the varactors by a second pair of the same size on its own clocked tail,
sharing the pair drains, with its gates on a differential voltage from switched resistors (2 vdd/491 a code
around 5/7 of vdd). The mean step then moved by 9 % from slow to fast in place of 29 %, but the slicer bench
gave a largest step of 3.07, 3.10 and 3.15 mV and a range of ±87.0, ±90.7 and ±95.7 mV at slow, typical and
fast, for 0.076, 0.085 and 0.101 mW. It was taken back (commit e2dde5d).

Attempt 3 set those resistors for 516 units a node (2.71 mV a code at 0.7 V). At fast the largest step was
3.10 mV, the mean 2.96 mV and the range ±91.6 mV, and the slow range would fall to about 83 mV, so it was
taken back.

The end steps are read with a resolution of 0.45 mV, so the largest step cannot tell 3.0 from 3.1 mV. A
divider of the supply leaves ±5 % on the step, while 63 steps of at most 3 mV that cover ±90 mV leave about
5 % in all. A step set by the bias current would need a bias port on the slicer.

Demultiplexer
-------------

Output skew between rising and falling bits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With equal pull-up and pull-down fins in the four output latches, a rising output crossed mid-supply 27 ps
after the buffered clk2 edge and a falling one 34 ps after it, so outputs of one word were 7.4 ps apart at
typical and 10.4 ps at slow. The pull-down of each output inverter now has one fin more than its pull-up,
which brings the skew to 3.1 ps at typical, 4.5 ps at slow and 2.3 ps at fast.

SAR monitor DAC
---------------

String source out of headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A plain pmos source from ``pbias`` into the string has only 65 mV across it at slow (0.6 V top at 0.665 V) and
loses about 40 % of its current there. An amplifier now drives the string source gate until tap 32 equals a
replica resistor of 32 segments fed by a ``pbias`` unit, so the source may work in triode.

Top voltage across corners
~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed. The string top misses 0.6 V at slow and about 0.4 V at fast.

Attempt 1. The replica unit and the bias diode see different drain voltages at each corner, and so does the
nmos copy that feeds the bias diode. The string current is 9.4 µA at slow and 10.9 µA at fast in place of
10 µA, and the top misses by 7 to 10 %.

Attempt 2. ``benches/blocks/sar_dac_dc.sp`` (commit 91e65bf) gives tops of 0.505, 0.545 and 0.434 V at
typical, slow and fast, because the 17 kohm head resistor follows ``rscale`` the other way from the diode and
no fixed resistor fits both ends. An nmos in its place, driven by a pmos pair amplifier that holds the replica
drain at ``pbias``, gave 0.512, 0.572 and 0.418 V with 8 fins. At slow the amplifier's tail ran out of
headroom and the string carried 9.5 µA, so it was taken back.

Attempt 3. A 16-fin ``nmos_slvt`` pass device driven by a ``pmos_slvt`` pair with more headroom gave 0.576,
0.511 and 0.417 V at slow, typical and fast against 0.543, 0.503 and 0.433 V at commit f12c065
(``scripts/block_corner.py benches/blocks/sar_dac_dc.sp``). Typical moved away from the figure, and the dither
steps at typical grew from 0.243, 0.481 and 0.724 LSB to 0.270, 0.535 and 0.804 LSB, so it was taken back.

The rest of the error lies in the bias mirror. The nmos unit that feeds the ``pbias`` diode has its drain at
``pbias`` (0.206, 0.263 and 0.321 V at slow, typical and fast) while the reference drain sits at 0.225, 0.227
and 0.236 V, so the diode carries 9.76, 10.24 and 10.43 µA, where a unit held at the reference drain voltage
carries 10.00 µA at every corner. Because ``pbias`` lies below the reference drain at slow, no cascode under
the ``pbias`` diode can fix it. The fix needs either a ``pbias`` line set by an amplifier (which also moves
the ``fetrim`` and SAR comparator currents) or a string bias line of its own from ``bias``.

Full-scale step settling
~~~~~~~~~~~~~~~~~~~~~~~~

The string top is a current-source node. A full-scale code step charged the switch tree from the top taps, and
the regulation loop took over 2 ns to restore them. A 5 pF capacitor on the top holds it, and the full-scale
step now settles in about 0.5 ns.

Readings half an LSB low
~~~~~~~~~~~~~~~~~~~~~~~~

The bottom resistor carries the 10 µA of the string and the 10 µA of the replica, so every tap sits half an
LSB above its code. The four dithered conversions then sum to floor(4 lpf / LSB) - 5, and ``rx_sar`` added
back only the 3 of the dither, so every reading of the ``sar`` bench was 2 quarter LSB low. ``rx_sar`` now
adds 5 (commit c091f40), and the ``sar`` bench prints a ``reading_error_quarter_lsb`` of 0 at typical and slow
(commit b4c51e5).

Settling with the comparator on the output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed. With the comparator's first stage on the string output, the first step of a reading (code 0
to 64) is still short of its final value when the comparator fires, against 1/8 LSB.

Attempt 1. With the three-stage comparator the ``sar`` bench (commit 91e65bf) gives 0.34 LSB at typical,
0.58 LSB at slow and 0.18 LSB at fast for the first step, which is decided with more than 12 LSB between
``lpf`` and the string. The trials decided within 4 LSB are short by 0.04, 0.08 and 0.02 LSB.

Attempt 2 gave every switch of the tree 2 fins in place of 1. ``benches/blocks/sar_dac_dc.sp`` at slow, with
the code 64 output read 1 ns after the step from code 0, gave 0.48 LSB short against 0.41 LSB, because the
added switch capacitance outweighs the lower resistance. It was taken back.

Attempt 3 doubled the string current to 20 µA with half the segment resistance. At slow it left 0.16 LSB, and
about 0.11 LSB was still missing 1.9 ns after the step, so part of the error recovers through the string and
its top regulation rather than the tree. It doubled the string's power and was taken back.

SAR comparator
--------------

Slicer cell not reused
~~~~~~~~~~~~~~~~~~~~~~

The plan used the slicer cell at 500 MHz as the SAR comparator. Its nmos pair needs an input common mode near
0.5 V, while ``lpf`` and the string run from 0 to 0.5 V, and its offset before trim is about 25 mV sigma, six
SAR LSB, with no trim in the monitor. The comparator (``analog/sarcmp.sp``) is therefore its own cell, with
static pmos stages on resistor loads ahead of a pmos-input StrongARM and a NAND hold latch. Each pair device
is split into parallel instances with their own threshold draws (64 a side in the first stage), and the static
stages keep the latch's kickback off ``lpf`` and the string.

Offset over seeds (sar_offset)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed at fast. Over 20 fixed seeds with 15 mV of threshold sigma on every comparator device, the
two-stage comparator had a worst seed of +2.50 LSB at typical and 3.69 LSB at slow, because the latch's own
offset was divided only by the preamplifier gain of about 7. A third static stage, a copy of the second (16
pmos instances a side, a 20 µA tail and 18 kohm loads), now sits ahead of the latch for 20 µA more, and the
worst seed fell to 1.85 LSB at slow (commit 91e65bf) and 1.80 LSB at typical.

Since the bench finds each offset from single decisions (Offset by single decisions), every seed is measured
at fast as well. The worst gives 2.065 LSB against 2 LSB (seed 11, ``sar`` bench at fast, commit 97d2c9a),
with seeds 15 and 18 at 1.922 and 1.921 LSB, while typical gives 1.798 LSB and slow 1.852 LSB. The offset in
millivolts hardly moves between corners (seed 11 gives 7.07 mV at typical and 6.98 mV at fast), but the LSB at
fast is 3.379 mV against 3.933 mV at typical. More gain ahead of the latch or more parallel instances in the
first stage would bring the worst seed under 2 LSB.

Newton stalls on the split first stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With all 64 instances of each side on one source node, a static input took about 30 Newton iterations a time
point, against 2 to 3 for the other blocks, and a 2 ns transient ran for minutes. The first stage is now four
pairs of 16 instances a side, each with its own 10 µA tail, and the drains joined.

Transients stop at the clock edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``pmos_slvt`` pairs the transient stopped with "timestep too small" at the first clock edge. With
``pmos_lvt`` pairs it runs at about 2 Newton iterations a time point once the absolute current tolerance is
1 nA in place of 1 pA, because the gate leakage of the split devices does not converge to 1 pA. The whole
comparator still stopped 22 ps after a falling clock edge, when the latch resets, until the charge tolerance
went from 10 aC to 0.1 aC. Every deck that holds the comparator sets ``abstol=1e-9 chgtol=1e-16``. The ``lvt``
pair costs headroom at the top of the range, where its source rises towards the supply.

Hold latch balanced at the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

During reset both latch outputs are low, so the NAND hold latch has a balanced operating point with both of
its nodes at about 0.31 V, and the first time steps failed while it resolved. The ``sar`` bench starts the
latch from one side with ``.ic``.

Hold latch set from both sides
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The buffers between the StrongARM and the hold latch were first copied from the slicer with a low trip point.
In the pmos StrongARM both nodes rise together from ground, so that common rise pulled both latch inputs low,
and the hold latch was set from both sides at once on a balanced input, which stopped a conversion at fast.
The buffers now have a strong pullup and a weak pulldown, so only the node that rises fully sets the latch.

Solver stops on a held balanced code at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast the conversions at 50 and 300 µA stopped with "timestep too small" at 68.04 ns, on the firing after
the reading, with ``lpf`` and the string within a fraction of an LSB on the final code that ``rx_sar`` holds.
The cause inside the comparator was not found. The ``sar`` bench stops the comparator clock after the last
trial, and the lane holds its SAR code two taps below ``lpf``. A balanced firing can still stop a fast run
during the last trials of a reading (Solver options).

Solver options (review_sar_solver)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed. The time step of the SAR comparator collapses to about 6e-24 s with "trouble with node
iref" 12 to 50 ps after a comparator clock edge, while the latch resolves normally and no node sits at an
undefined level. Newton then fails at every step size, which points at the current or charge of a device model
rather than at a stiff or floating node.

Attempt 1. The stop was reproduced in the offset staircase of the ``sar`` bench (seed 1 at typical, commit
bda9803) at 9.049 ns with the bench's options and gear. 1 pF on ``iref`` did not move it. Gear at the default
tolerances ran to the end, and the trapezoidal rule at the default tolerances and gear with only ``abstol``
stopped. A 1 fF capacitor on each latch and buffer node let seed 1 run, but seed 3 of the three-stage
comparator still stopped at 2.0225 ns, so the capacitors were taken back and the options stay.

Attempt 2. The staircase of seed 3 at typical (commit a20d3d9), run by gear with ``rshunt=1e12`` and again
with ``maxord=2``, stopped at 3.0375 ns both times as the plain gear run did, while the trapezoidal rule ran
it to the end.

Attempt 3. The same staircase by gear on private copies of the typical model card with ``igcmod = 0``, and
with ``gidlmod = 0`` as well, stopped at 2.0225 ns, so the model's leakage currents are not the cause. The
copies were not kept, because the kit's cards are the product's models.

Attempt 4. With the staircases replaced by single decisions (Offset by single decisions), a 5 ps step limit
stopped 6 of the 20 seeds by gear at typical and 13 by the trapezoidal rule at fast. The decisions now run by
the trapezoidal rule with a 4 ps limit, and no decision stopped over the 20 seeds at typical, slow or fast
(``sar`` bench, commits 7b06706 and 97d2c9a). Gear stays as a fallback that prints the stop, and the
conversion deck keeps gear with its 100 ps limit.

Attempt 5. With the offset loop of commit c84aafb, ``lpf`` at 50 µA at slow sits at 96.2 mV, and the
conversion fired the comparator 0.14 mV from balance at 28 ns, where the step collapsed to 1.25e-22 s
(sign-off run of commit c2ae6b6, the bench failing at slow). The trapezoidal rule, a 20 ps step ceiling,
``maxord=2``, ``itl4=200`` and 1 Tohm shunts each left the stop, and ``reltol=1e-4`` ran the conversion to the
end within one quarter LSB. A conversion whose step collapses now runs once more at that tolerance and says
so, and the bench at slow gives an offset of 1.851 LSB worst of 20 seeds (``signoff sim signoff/lane.toml sar
--corner slow``, commit 588be06).

Attempt 6. A DC balance by bisection on operating points, with the latch's own balance referred back
through the stages, now runs beside the single decisions in the ``sar`` bench and agrees with them within
0.06, 0.20 and 0.12 LSB at typical, slow and fast (Comparator offset against the string's settling), so the
offset figure does not rest on transients near the switching point. The collapse's cause is still not found.

Logic one clock late in the conversion bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first conversions through ``rx_sar`` in Icarus read 233 where about 78 was due, because the ``d_cosim``
model delays its outputs by 1 ns unless told otherwise, so each code reached the string exactly when the
comparator fired on it. The bench now sets a 50 ps delay. The ADC bridge of the word clock also had two
thresholds, and a clock that passes through the unknown state between them gives Icarus two rising edges.
Every bridge into the logic now has one threshold at half the supply.

Conversion bench time
~~~~~~~~~~~~~~~~~~~~~

The ``sar`` bench converted at 5, 50 and 300 µA at every corner, and one reading (34 word clocks) cost 8 to
11 CPU minutes on about 1100 devices at a time step of 10 ps or below, so the bench took 2317 CPU s at typical
(commit bda9803). The sign-off run now converts once, at 50 µA, and the other two run with ``make sar_sweep``.
At commit f12c065 the conversion still took 502 of the bench's 853 CPU s. ngspice lowers the truncation
tolerance ``trtol`` from 7 to 1 when a deck holds XSPICE devices, as this one does for the logic and its
bridges, so the conversion deck sets ``xtrtol=7``, a 100 ps step limit and ``noopiter gminfactor=1.5``. The
conversion alone at typical then took 185 CPU s, read 83 with no error, and gave a settling error of 0.342 LSB
against 0.338 LSB.

With that step the conversion at slow stopped on a firing in the last clock of the second conversion, which
``rx_sar`` ignores, so the comparator clock now fires only in the 28 clocks of a reading that decide a bit.
The settled time and the power had been read sample by sample and moved with the time step. The settled time
is now interpolated and the power averaged over time, which on the waveform of f12c065 reads -318.0 ps against
-311.7 ps and 107.5 µW against 120.2 µW.

Offset seed time
~~~~~~~~~~~~~~~~

Each of the 20 offset seeds of the ``sar`` bench took about 29 s at typical (commit fc2367e), mostly in a
staircase of eight 0.4 mV steps around the balance. A staircase of five steps on the same grid, whose window
moves when all its decisions go one way, took the 20 seeds from about 575 to 432 CPU s with the same offsets
to 0.01 LSB (commit 7e55f35). With ``noopiter gminfactor=1.5`` and an end 10 ps after the last decision the
bench took 487.2 CPU s at typical (commit b4c51e5) and 572.6 at slow, against 852.6 at f12c065, still above
the 300 s a corner that the sign-off time allows. Larger step limits were taken back, because the trapezoidal
rule at 20 ps stopped seeds 1, 2 and 3 at slow and gear at 10 ps stopped all five seeds tried at typical. Gear
still stopped seeds 3, 10, 14 and 19 at typical, so sign-off voided ``sar_offset`` there, and at fast the
staircase of seed 4 stopped with both methods and the conversion read 78 with an error of +1 quarter LSB, as
it did at f12c065. The staircases gave way to single decisions (next note).

Offset by single decisions
~~~~~~~~~~~~~~~~~~~~~~~~~~

At commit c5dce4a the ``sar`` bench took 257.8 CPU s at typical and 234.4 s at slow, about 180 s of it in the
20 staircases (43 776 time points at their 5 ps limit at typical), and gear stopped seeds 3, 10, 14 and 19 at
typical, so sign-off voided the run. Each seed now runs in one interactive ngspice session (``Session`` of
``rxlane/offset.py``). After the DC sweep to the preamplifier balance, each decision is an operating point
with the string side on the staircase's 0.4 mV grid and a 300 ps transient with one rising clock edge, read
200 ps after the firing. An output that has not resolved by then fails the bench. The decisions double their
distance from the balance until one changes and then bisect the last pair, 2 to 7 decisions a seed.

Every seed at typical lands in the staircase's grid interval within 0.003 LSB, and so do 19 seeds at slow
(seed 18 lies one grid step, 0.092 LSB, higher). At fast the 11 seeds whose staircases ran agree within
0.009 LSB. The 20 seeds took 5208 time points, and the whole bench took 108.2, 113.6 and 130.0 CPU s at
typical, slow and fast (commits 7b06706 and 97d2c9a) with no solver stop, so sign-off judges the row at every
corner (Offset over seeds).

Comparator offset against the string's settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed. The worst offset of 20 seeds misses 2 LSB at fast (2.065 LSB, seed 11). A DC balance run
by the ``sar`` bench, which bisects the string on operating points with the clock held in reset and refers
the latch's own balance back through the stages, gives 1.790, 1.767 and 2.082 LSB at typical, slow and fast
and agrees with the single decisions within 0.06, 0.20 and 0.12 LSB, so the offset is real and not an
artefact of the transients near the latch's switching point. Seed 11's first stage alone gives 7.45 mV at
fast, so only more first-stage devices can bring it under 2 LSB. Eight first-stage groups with 2 kohm loads
and a four-group second stage with 9 kohm loads gave 1.386, 1.519 and 1.696 LSB, but the string-side input
doubled from 2.2 to 4.4 fF at fast, and trials within 4 LSB of ``lpf`` then settled to 0.164 and 0.282 LSB
at typical and slow against 1/8 LSB, with 149 against 107 µW at typical. The change was taken back (``sar``
bench at the three corners on a copy of the working tree after commit 588be06). A fix needs a faster string
output or an offset trim in the comparator.

Bias mirror
-----------

Unit current depends on drain voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed. An ``nmos_lvt`` fin at the bias gate voltage carries 9.0 µA at 0.15 V drain and 10.6 µA at
0.35 V at typical, because drain-induced barrier lowering is strong below 0.3 V. The reference fin sits at
0.22 V drain through a series resistor, so the error is split between both ends of the tail range. The pmos
line uses a plain diode, which matches the string replica of the SAR DAC but gives 7.3 µA at 0.15 V and 9.7 µA
at 0.35 V across a unit. A cascoded reference, with every tail cascoded to match, would remove the spread.

Lane bench
----------

Operating point of the closed offset loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the transistor ``dcoc`` in the lane the transient's operating point failed at typical with every stepping
method, because Newton has to place the integrator output of a loop with more than 100 dB of DC gain and the
slicer varactors add nodes that are singular at zero bias. With every block as transistors no single solver
setting converged at all three corners (``rshunt=1e12`` failed at typical and slow, ``klu`` at fast). The deck
gives ``.nodeset v(xlane.lpf)=0.07``, near where the loop settles at 41.7 µA, and the bench runs the operating
point alone with each setting of a short list and takes the first that converges into the transient. Every
setting that converged gave the same ``lpf`` to 4 µV.

Sampling phase after the transistor front end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the transistor TIA, S2D, CTLE and LA in place of their stand-ins the lane made 30 errors in 128 bits with
an eye of 0.90 UI and 368 mV. The chain is 20 ps faster than the stand-ins, so the 0 degree clock sampled
34 ps after the eye centre, outside the eye. The data now starts at 0.319 ns, which puts both slicer clocks
within 1 ps of the eye centre, and the bench prints ``clk8_from_eye_centre_ps`` and
``clk8b_from_eye_centre_ps`` so that the phase is seen after every change of a block.

Stand-in flip-flop parameter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stand-in demux flip-flop wrote its clock edge as ``{2*edge-1}`` inside a B source. ngspice pastes the
value without brackets, so ``1-{2*edge-1}*x`` became ``1-2*1-1*x`` and the track and hold had negative
conductance, which stopped the transient at 1.36 ns. The parameter is now bracketed.

Sink check at the -17 dBm levels
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first check of ``lane_margin`` held the ``dcoc`` sink to 2 % of the photocurrent, and the typical run
stopped at its operating point with 205.98 µA sunk against 201.54 µA. The extra 4.44 µA is the front-end
offset at the trained trim code 1 (4.47 µA in the block runs' front-end table), which the sink carries by
design. The bench now adds the table's offset to the photocurrent, and the typical run gives 0.016 %
(``lane_margin``, typical, commit 30cbf97).

The transient check first held ``lpf`` within 0.1 LSB of its operating point, and at fast ``lpf`` fell by
0.093 LSB (``lane_margin``, fast, commit 9d013a9), because 22 zeros in the first 32 bits kept the LA output
about 150 mV low for 2 ns, which the loop integrates. The bench now takes the mean LA output over the compared
bits, a whole PRBS7 period, against its mean magnitude and fails above 10 %. Those runs give -0.63, -1.47 and
-0.13 % at typical, slow and fast.

Photocurrent ramp after the last edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The photocurrent is ``pwl()`` in a B source, which extrapolates its last segment. The points ended with the
last edge of the pattern at 11.33 ns, so the photocurrent reached 3.37 mA at the end of the run with the pad
at 0.89 V (``lane_margin``, typical, commit 30cbf97), and ``lpf_end_v`` read the ramp. The points now hold the
last level to the end of the last bit, and the same run at commit 9d013a9 ends at 321 µA with the pad at
0.342 V and the same errors, eye and ``lpf`` figures.

Dice against the matched model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed. The transistor lane of a die, in which every transistor has its own 15 mV threshold draw,
is error-free at the trims that the searches find on the die's own copies. Its eye at typical is 287.6 to
425.2 mV against 457.2 mV without mismatch and the model's 445.3 mV, so the model overstates dice 9 and 4 by
31.2 and 54.8 % against the 20 % of the model agreement row (``make dice`` on commit 054c4a8, Datasheet,
Dice).

The LA's swing a side falls to 158 to 216 mV against 233 mV while its supply power stays within 12 % of the
matched lane's. Most of die 4's loss was traced to its S2D. In DC transfer decks of die 4's own block copies at
typical (run outside the benches on the tree of commit 054c4a8, not committed), the S2D's gain was 1.14 kΩ
against 1.51 kΩ matched and the slope from the TIA input to the LA output 5.83 against 10.18 kΩ. With the
matched S2D in die 4 the slope came back to 8.10 kΩ. Zeroing the draws of only the S2D's load-source replica
(its copy pair, copy tail and diode) gave 1.33 kΩ, and zeroing only its tail 1.22 kΩ. The load sources are
biased by a single-instance replica of one side of the pair and its tail, and the tail keeps only 0.12 V, so a
draw between replica and tail moves the load current against the pair current and with it the output common
mode and the gain. The fix, not built, is a replica and tail split into instances that average their draws,
followed by the model run on a die's own block figures. Pending as ``die_model_agreement``.

Offset bench
------------

First decision after the cold start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each slicer transient starts from zero node voltages (``uic``), because the latch operating point does not
converge at a balanced input, and the first decision after that start flipped at another input than every
later one. On seed 4 at typical slicer A flipped at 1.85 mV on its first decision and at 1.67 mV on the next
two. The bench now drops the first decision of every transient.

Integrator operating point slowed by the SAR string
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the SAR string in the integrator deck every operating point needed gmin stepping and took about 6 s, so
the first version of the bench took 435 CPU s for one seed. The integrator deck of each seed now holds the
bias and ``dcoc`` only, and the nominal run reads the string top from a deck of its own. The two decks of a
seed use the same seed, so the integrator's devices repeat the draws of the slicer deck's first devices, and
no figure combines the two.

Time step ceiling
~~~~~~~~~~~~~~~~~

A 2 ps step ceiling moved the thresholds of seed 1 at typical by 0.12 to 0.14 mV against 1 ps and took 40 %
less CPU time, two orders below the 10 mV row, so it was accepted. The slicer transients now run with 3 ps
(Sign-off run with the flow and the faults, attempt 4). A 4 ps ceiling moved the untrimmed thresholds of the
20 seeds at typical by at most 0.6 mV, but at fast a slicer transient's time step collapsed.

Bench time
~~~~~~~~~~

The sign-off run at commit 9def115 took 493, 464 and 518 s at typical, slow and fast, above the 400 s a corner
that the sign-off time needs. Bisecting the untrimmed slicer thresholds to 0.4 mV in place of 0.1 mV, and
sweeping the trimmed integrator over ±16 mV before the full ±128 mV, cut the work by about 12 % with the same
figures within 0.14 mV (483 slicer transients against 523 and 3200 sweep points against 4320, typical, working
state after commit a9f371a). In the bench runs at commit b8fde23 the offset jobs took 417, 401 and 423 CPU s,
and the two-core run of commit 74793bd printed 215, 206 and 184 s (Sign-off run on two cores).

Logic
-----

Stop code spread at quarter-LSB resolution
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This stands. Each search reading sums four conversions dithered by a quarter LSB, so it resolves ``lpf`` to a
quarter LSB, and the second difference ``x(c) - 2x(c-2) + x(c-4)`` carries up to two quarter LSB of
quantization error besides the ``lpf`` noise. With the typical ``dcoc`` transfer the second difference at
-20 dBm was 7.1 quarter LSB at code 249 and 9.5 at code 250, so the limit of 8 had 0.9 below and 1.5 above. A
Python replica of the search over 300 noise draws stopped at 250 in 85 % of the draws, at 249 in 13 % and at
248 in 2 %, and from start code 250 it passed the model's first code at the limit in 2 draws. The logic bench
showed the same error on the first linear stand-in transfer. The reading and the two-code difference are fixed
by the architecture, so no whole limit guarantees that the search never passes the model's first code at the
limit. A steeper ``lpf`` slope or a difference over readings four codes apart would widen the margin in
proportion.

Ceiling missed by the offset of the dithered sum
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The four conversions are dithered upward by 0 to 3/4 LSB, so their sum was floor(4 ``lpf``) minus 3 quarter
LSB. At -12 dBm code 240 has an ``lpf`` of 482 quarter LSB, which read 478 against the ceiling of 480, and the
search stopped at 240 on its second difference in place of stepping down. ``rx_sar`` now adds the dither back
(with the string's half-LSB base, Readings half an LSB low), so the ceiling compares with ``lpf`` itself. At
-10 dBm the two-code steps read 228 and 230 around the first code at the ceiling, 229, and the step down from
230 stopped at 229 in one draw in five of the replica. A ceiling reading in two-code steps now leaves them as
half the limit does, and a first reading at the ceiling restarts eight codes lower as the limit does.

Unsettled first reading after the start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

During training the bias code is 0, so the first code of the search follows a jump of the whole range. After
one step wait of 3 µs the reading at code 246 was 2 quarter LSB low, the difference at 250 read 7 against the
limit of 8, and the search stopped at 251, one code past the model's first code at the limit. The first code
now settles for four step waits, which adds 9 µs to a search.

Search margin at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The limit of 8 assumed about 1.2 µA of front-end input noise, but the noise deck held the ``dcoc`` sink as a
capacitor. ``benches/blocks/dcoc_sink_noise.sp`` gave 3.71 µA at 103 µA of sink current at typical and 5.14 µA
at 253 µA, and 4.33 and 6.11 µA at 253 µA at slow and fast (DC offset loop, Sink mirror noise in the band).
Added in quadrature to the TIA and S2D noise, that put M_opt at -20 dBm on codes 255.37, 254.98 and 255.79,
and the limit of 8 stopped four to six codes below it. With the corner parameters of ``tests/cases`` and the
front-end trim set as training sets it, the noiseless second difference at -20 dBm in quarter LSB is as below.
The window is the range of limits whose first code at the limit lies within two codes of M_opt.

======== ========== =========== =========== =========== =========== ================
Corner   M_opt code code 252    code 253    code 254    code 255    Window
======== ========== =========== =========== =========== =========== ================
typical  255.37     18.1        26.8        42.1        72.1        26.8 to 72.1
slow     254.98     20.1        29.9        47.3        82.1        20.1 to 82.1
fast     255.79     16.6        24.5        38.5        65.8        24.5 to 65.8
======== ========== =========== =========== =========== =========== ================

The limit went to 40, and the training harness (seeds 1 to 20 at each corner) stopped at 254 on all seeds at
typical and slow and at 255 on 19 seeds and 254 on one at fast, every stop within two codes of M_opt. The sink
filter later took the noise back down (Search limit after the sink filter).

Stop below M_opt at -17 dBm
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At -17 dBm and typical, with the input noise of -20 dBm and the unfiltered sink, M_opt fell on code 254.50.
The reading reached the ``lpf`` ceiling of 480 at code 253 (497) before the second difference at 252 (38.0)
reached the limit, so the search stepped down and stopped at 252, and ``case02_minus17dbm`` of the ``logic``
bench was kept as a listed miss. The high M_opt came from the sink's noise, which the sink filter removed (DC
offset loop, Sink mirror noise in the band). The logic bench passed all 26 cases at commit d349a13 (Logic
cases judged against the front end's M_opt).

PRBS generator running through training
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The PRBS generator and checker ran on every word cycle from reset and toggled 32 bits a cycle through
training, about two thirds of the logic's simulation time (250 µs took 12.8 s in Icarus). ``CONTROL`` bit 2
now enables them, and they hold their state while it is clear. Its reset is 0, so it is set before
``PRBS_ERRORS`` is read. The same 250 µs now take 4.0 s.

Worst balance seed file missing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``case13_balance_worst_seed`` reads ``tests/cases/balance_worst_seed_tt.csv``, the ``lpf`` of the worst
mismatch seed of the ``balance`` bench against photocurrent (columns ``photocurrent_ua`` and ``lpf_v``) with
the front-end trim at 0. The file did not exist when the case was written, so the case failed as missing. The
file is now in ``tests/cases``, and the logic bench passed all 26 cases at commit d349a13.

Restarted search on a clamped lpf
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The front-end trim was first made at the search's first code, the start code minus 4. A search started at code
252 at -20 dBm then trimmed at code 248, about 80 µA, and the trim took about 70 µA off the sink. The start
code already reached the limit, so the search restarted eight codes lower, where the sink clamped at zero, the
clamped readings inflated the second difference and the search stopped at 248, more than two codes from M_opt
(logic bench, case 8). The trim is now made at bias code 0, the smallest photocurrent that any search reaches,
and the case stops within two codes of M_opt.

Search limit after the sink filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sink gate filter brought the model bench's input noise from 4.6 to 6.6 µA down to 1.70 to 1.76 µA and
M_opt to codes 251.5 to 251.7 at every corner, where a search at the limit of 40 stopped at 255 and missed by
three codes. The limit is now 15, between the noiseless second differences at codes 251 and 252 of all three
corners.

Search margin at limit 15
~~~~~~~~~~~~~~~~~~~~~~~~~

The limit of 15 (previous note) counts as attempt 1. With the corner parameters of the ``model`` bench at
commit 068e668, the noiseless second difference at -20 dBm in quarter LSB is as below, and the margin is the
distance from 15 to codes 251 and 252. Quantization alone moves a difference by up to 2 quarter LSB, and the
reading noise (``sar.noise_v`` of 1.1, 1.9 and 1.1 mV) adds to it.

======== ======== ======== ======== ======== ===============
Corner   code 250 code 251 code 252 code 253 Margin
======== ======== ======== ======== ======== ===============
typical  9.2      12.4     17.2     25.0     2.6 and 2.2
slow     10.3     13.8     19.3     27.9     1.2 and 4.3
fast     8.7      11.7     16.2     23.5     3.3 and 1.2
======== ======== ======== ======== ======== ===============

With one reading a code the ``model`` bench at commit 068e668 stopped 17, 13 and 14 of 20 seeds at 252 at
typical, slow and fast, and the rest between 250 and 253, with one search of 316 µs at slow. Attempt 2 summed
two readings a code (commit b264500) and was replaced by attempt 3, which reads each code four times and
compares the sum with four times the limit and the ceiling (commit a8af01e). The ``model`` bench at that
commit stopped every seed within one code of M_opt (252 on 18, 15 and 20 seeds at typical, slow and fast, 251
on the rest), with searches of 231.8 to 238.3 µs. The noiseless margins are unchanged and still below the
2 quarter LSB of quantization at slow and fast, because the dither repeats in every reading. A difference over
readings four codes apart, or a finer dither, would widen them.

CTLE margins saturated at the searched bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first CTLE step compared the four codes at the searched bias, where the eye after the LA is about 710 mV
high at -20 dBm in the model against a slicer trim range of -88 to +86 mV. No trim reached an error at any
code, every seed measured 64 trim codes at all four codes (model bench at typical, first version of
``rx_ctle``), and the step kept the written code 01 on the tie. The step now lowers the bias in 8-code steps
for as long as the written code stays clear 16 trims above and below its trained trim, compares the codes at
the first bias where it does not, and returns to the searched code when it ends.

Checker lock lost over the bias wait
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the trial trim moved to its scout value before the bias wait, the first count after each wait failed and
the step compared the codes at the searched bias again. The checker had dropped its lock while the model's
data stood still during the wait, and it cannot lock again at a trim where slicer A makes errors. The step now
holds the trained trim through the wait and 24 words after it, so that the checker locks on clean data before
the trim moves.

Bias at code 0 for one cycle at the CTLE step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``rx_ctle`` loaded the held bias code only on its start, in the cycle in which training handed it the bias
output, so ``bias_code`` read 0 for one cycle when the step began. The logic bench's ceiling case saw the bias
codes 241, 0, 241 and failed its step-down check. The step now follows the held code whenever it is idle, and
the case passes again.

Error-free runs too noisy to rank the codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CTLE step ranked the codes by the edges of their error-free runs of trim codes, each trial one count of 32
words. Over the 20 seeds of the model bench, code 11 was chosen by 13 seeds at slow and 14 at fast, and at
typical code 10 by 8 seeds, 11 by 7 and 01 by 5, since the margins of codes 10 and 11 lie within about 4 trim
codes of each other. On the corner parameters of the 490 ohm TIA the logic bench's two CTLE cases failed
(commit 00ebbb2), with runs of 0, 37, 30 and 33 trim codes at typical where the model expects 19, 31, 36 and
40. Where the step compares, the slicer sees 135 mV of eye and up to 41 mV rms of noise against a trim step of
5.5 mV, so a count of 512 bits expects between 0.1 and 1 error over about 20 trim codes, and each trial of the
binary search is close to a coin toss.

The step now counts slicer A's errors over 512 words at 16 trims above and 16 below the trained trim for each
code, with the checker relocked at the trained trim before each count, and keeps the code with the fewest
(CTLE_ERRORS). It counted 96, 20, 30 and 10 errors at typical against the model's 84.0, 25.1, 15.7 and 10.9,
and 255, 108, 53 and 44 at fast against 255.0, 110.6, 60.8 and 41.2, and both cases pass (logic bench, commit
a1bf676). The step takes about 12 000 more data cycles, 4.5 s more CPU a training seed in the harness.

Trained code against timing margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed. The trim margin follows the eye height, which rises with the boost, while the eye width
falls with it. At the trained codes (10 at typical, 11 at slow and fast) the model bench gives -22.28, -21.80
and -22.50 dBm and 0.609, 0.438 and 0.672 UI of timing margin at -17 dBm, against -22.19, -21.76 and
-22.29 dBm and 0.656, 0.531 and 0.703 UI at code 01 (``model.corner.figures``). Training so gains up to 0.2 dB
of sensitivity and gives up to 0.09 UI of timing margin, which still clears the 0.25 UI row. The transistor
lane at slow at code 11 has no bit errors in 128 bits and a 0.724 UI eye 272.3 mV high, against 0.864 UI and
284.2 mV at code 01 in the earlier run, so there the trained code narrows the eye and lowers it too. A step
that weighs the width needs a sampling phase that training can move, which the lane does not have.

Reading wrapped above the string's top tap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``rx_sar`` summed four 7-bit codes and added 5 in 9 bits, so four conversions at code 127 read 513, which
wrapped to 1. Logic case 20 (``case20_sar_top``, fast corner parameters) failed on the RTL of commit 163421b
at -13.2 dBm, where the search waited at code 249 with 427 µA to sink, past the sink's 400 µA, with no flag.
The reading now saturates at 511 whenever a conversion decides the top code, so the ceiling stops the climb,
and STATUS bit 15 tells that the ceiling stopped the search. The lane model's zeroed integrator now rails at
the top of the ``lpf`` table in place of 127.9 LSB, which had hidden the wrap from the ``dcoc`` trim. The case
then waits at codes 246 and 245 with 326 and 329 µA and the flag set.

Zeroed integrator trimmed from its low rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After reset, a front end whose offset is more negative than the code-0 photocurrent holds the loop at its low
rail with the sink and ``lpf`` at zero. ``benches/blocks/dcoc_lift.sp`` shows that ``lpf`` then needs 34, 17
and 26 µs at typical, slow and fast to reach one LSB with ``zero`` asserted at trim code 10, while a trial
lasts about 1.1 µs, so every trial read zero and the trim climbed to +31. Logic case 21
(``case21_reset_start``) on the RTL of commit 163421b, worst balance seed at typical, ended at TRIM_DCOC +31
against 21 with +11.0 mV left and no flag. The ``dcoc`` trim now drives ``lpf`` to between 56 and 72 LSB at an
end code of the trim before each trial, with a 200 µs time-out that ends in the ``dcoc`` flag. The lane model
starts the zeroed integrator where the loop left it. The case then ends at 21 (0.00 mV left) on the worst seed
and at 0 (-0.44 mV) on the nominal integrator.

Search limit fixed for one noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

LIMIT 15 was set for the front end's noise at the corners, so a lane with other noise stops at the same code
while M_opt moves as i_n^(2/3). At M_opt the second difference follows the noise about as i_n^1.6, because the
two-code stencil reaches back to codes of lower gain (``model.lpf.search_limit``). Logic case 22
(``case22_limit_rule``) sets LIMIT by that rule for 1.0 and 2.5 µA at -20 dBm and typical (6 and 26) and stops
at codes 249 and 254 against M_opt codes 248.4 and 253.1. The rule and its value at each corner are in the
Datasheet, Search limit.

CTLE step counted with the checker unlocked
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the PRBS checker off, as at reset, or set to PRBS31 on PRBS7 data, the checker never locked, every count
of the CTLE step saturated at 255 and training ended LOCKED with no flag (``case17_ctle_checker_off`` and
``case18_ctle_foreign_pattern``, commit 325d450). ``rx_ctle`` now counts errors only while the checker is
locked, a word without lock saturates its count, and a step whose checker has not locked by the end of its
first count ends there. When every code stands at 255 the step keeps the written code and sets
``ctle_unmeasured`` (STATUS bit 14). Both cases pass at commit 170385c.

Forced mode left while locked
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Leaving forced mode after a training in forced mode set the bias to the search's code, 0 after reset, while
STATUS still read locked (``case19_forced_mode_exit``, commit 7fbc73f). Forced mode entered during a search
left the search stepping its own code on the constant ``lpf`` of the forced code. Leaving forced mode during
the CTLE step or after lock now starts the search again from START_CODE with locked clear, and the bias stays
at the forced code until the search has taken its first code. Entering forced mode stops the search, and
during the search or the CTLE step it runs the CTLE step at the forced code. The case passes at commit
e8e0407.

Word toggle caught on the falling 2 GHz edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first routed layout the transfer of ``rx_deser``'s word toggle from ``clk_word`` to the falling
``clk_des`` edge had 250 ps, and the skew between the two clock trees (165 against 88 ps of latency) left
-1.3 ps of setup slack at slow (``flow`` bench). The toggle is now sampled on the rising ``clk_des`` edge and
compared with its falling-edge copy, so the held word still loads on the third falling edge after ``clk_word``
rises, and the worst setup path is the half-cycle path inside ``clk_des`` at +21 ps. The logic bench tops had
started ``clk_des`` low, so with the new capture logic case 11 counted 18 errors in place of 1, and both tops
now start ``clk_des`` high.

CTLE count wrapped by an unlocked word
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``rx_ctle`` added a code's lower count to its upper count in 16 bits, and a word without the checker's lock
sets a count to 0xFFE0, so 40 errors and one unlocked word summed to 8. Logic case 23
(``case23_ctle_unlocked_word``) on the RTL of commit dd97dd6 counted 8, 20, 20 and 20 errors, chose code 00
and ended locked with STATUS bit 14 clear. The two counts are now summed in 17 bits, so a code that lost lock
or counted more than 255 errors stands at 255, and the case counts 255, 20, 20 and 20 and keeps the written
code 01 (logic bench, commit cc22dbe).

Training restarted during a trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``rx_trim`` took a start only when idle, so a training restarted by CONTROL bit 8 during a trim left the old
plan running, and training loaded its code into TRIM_DCOC with no flag. Logic case 24
(``case24_restart_during_trims``) restarts a noiseless lane during the slicer 0 trim, the front-end trim and
the search. On the RTL of commit dd97dd6 TRIM_DCOC read 8 and 0 after the first two restarts against -7, and
after the search restart the bias stepped through codes 139, 141 and 142 in the ``dcoc`` trim. ``rx_trim`` now
takes a start in any state and ahead of an abort, training ignores a done from a replaced plan, and a start of
training stops the search and the CTLE step. Every restart then ends with the uninterrupted trims, and the
search after the last restart locks at code 252 (logic bench, commit cc22dbe).

Search flags kept over a new training
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The search's no-limit, time-out and ceiling flags cleared only when a search started, so a training without a
search reported the failure of an earlier one. Logic case 25 (``case25_flags_of_last_training``) lets a search
time out and then trains in forced mode with CONTROL bit 3 set, and on the RTL of commit dd97dd6 the second
training ended locked with STATUS bit 5 still set. A start of training now clears the search's flags with
those of the other steps, and the case reads no flag (logic bench, commit cc22dbe).

Search below code 0 from a base of 4
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From a search base of 4, a first reading under the ceiling and a second at it left the two-code steps three
codes down, at code -1, which the bias output shows as 255. Logic case 26
(``case26_ceiling_at_second_reading``) on the RTL of commit dd97dd6 waited at bias code 255 with STATUS bit 15
set, and training ended locked. The search now waits at its first code when the ceiling comes at the second,
and every step down stops at code 0, so the case waits at code 0 with the flag (logic bench, commit cc22dbe).

Search limit for the noise at the slicer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the limit set for the noise at the slicer the rule gives 46 to 55 at -20 dBm. A reset value of 45 failed
logic case 4, because at -22 dBm the second difference at code 255 is about 39, so the search reached the top
of the range, parked with the no-limit flag and never locked (logic bench at commit d349a13 before the
change). The reset value is 30, which stops at code 254 at -20 dBm and passes every case (Datasheet, Search
limit). At 30 the noiseless second difference keeps 2.3 to 6.3 quarter LSB below the limit at code 253 and 6.1
to 12.1 above it at code 254 over the corners, against up to 2 of quantisation.

Logic cases judged against the front end's M_opt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the limit of 30, case 19 stopped at 255 and missed the front end's M_opt code 250.64 by 4.36. Cases 1 to
3 and 19 now judge the stop against the M_opt of the noise at the slicer at the trained CTLE code. Case 16
needs a forced bias where the default code 01 counts clearly more errors, which no longer holds at typical
(31.8 expected errors at 01, the fewest), so it runs on the slow corner's parameters at -22 dBm and bias code
226, where the model expects 238.6 at 01 against 193.6 at 11. The logic bench passed its 26 cases at commit
d349a13.

Model
-----

Bench resistor noise in the input noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first noise run of the model's block runs gave 9.2 µA at the TIA input at typical. The photodiode pole was
a 1 ohm resistor driving a unit transconductance, and the resistor's own thermal noise reached the pad as
130 pA/√Hz. The pole resistor and the bench's sink loop resistors are now written with ``noisy=0``, because
they stand for the photodiode and the bench, not for devices of the lane.

Sink noise with the dcoc in place
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the ``dcoc`` sink in place at its operating current, the input noise of the ``noise`` deck's method was
3.8, 3.2 and 4.4 µA at typical, slow and fast (``model`` bench), against 1.4 to 1.5 µA with the sink held as
15 fF. Most of it was the sink mirror, whose 1:8 ratio multiplies the noise current of its diode, and M_opt at
-20 dBm moved to codes 254 to 255, at the top of the code range. The fix is in the ``dcoc`` block (DC offset
loop, Sink mirror noise in the band), after which the model bench's input noise is 1.70 to 1.76 µA.

Noise at the slicer boosted above Nyquist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench splits the noise at the LA output by block at each CTLE code (``noise_by_code``, printed at
the trained code as ``noise_<block>_mv`` and ``noise_<block>_pct``). At slow and commit 607bd97 the trained
code 11 gives 33.9 mV rms at the LA output, 3.88 µA over the midband gain. The TIA gives 65 % of the power,
the S2D 20 %, the ``dcoc`` sink 7.5 %, the CTLE 5.4 % and the LA 1.4 %, and 79 % of the whole is the front
end's noise lifted by the CTLE above what it would give at the midband gain. The chain input noise that the
error rate uses (3.64 µA at code 01) is therefore well above the front end's own 1.54 µA.

Attempt 1 put a pole near 12 GHz with 4 fF across the LA's first stage outputs (commit 04c9ab7). At slow the
chain input noise fell to 3.03 µA and the noise at the slicer to 28.6 mV, but the sensitivity fell from -22.24
to -21.68 dBm, the eye from 326 to 287 mV and the timing margin from 0.438 to 0.391 UI. The pole took the
CTLE's lift near 8 GHz with the noise above it, which cost about 0.9 dB through the pulse and gave back about
0.3 dB of noise. It was taken back.

Attempt 2 gave the TIA inverter 17 fins a device in place of 16 and the feedback resistor 530 ohm in place of
490, which lowers the inverter's channel noise and the resistor's current noise at the pad. ``tia_ac`` gives
567 ohm and 8.9 GHz at slow, 484 ohm and 13.7 GHz at typical and 390 ohm and 19.4 GHz at fast with no peaking,
and 1.87 mW for the TIA and replica at fast against 1.9 mW. The chain gains about 8 %, so the noise at the
slicer in volts rises while the input noise falls. The change was kept. The table gives the runs at commit
47fb1da against 607bd97 for the model and the ``noise`` bench (at most 3.5 µA) and against the sign-off run of
74793bd for the lane, which made no bit error in 128 bits. The model agreement is then 3.6, 2.1 and 1.8 % at
typical, slow and fast.

============================== ================ ================ ================
Figure, 607bd97 and 47fb1da    Typical          Slow             Fast
============================== ================ ================ ================
Sensitivity (``model``), dBm   -22.37, -22.51   -22.24, -22.34   -22.79, -22.92
Chain input noise, µA          4.44, 4.19       3.64, 3.41       4.32, 4.07
Noise at the slicer, code 11   55.7, 57.4 mV    33.9, 34.8 mV    49.7, 51.2 mV
Timing margin, UI              0.563, 0.547     0.438, 0.422     0.672, 0.656
Input noise (``noise``), µA    1.27, 1.19       1.33, 1.25       1.29, 1.21
Lane eye width, UI             0.772, 0.768     0.712, 0.712     0.856, 0.856
Lane eye height, mV            426.4, 452.7     317.5, 339.3     407.7, 435.8
Lane energy, pJ/b              0.246, 0.250     0.200, 0.204     0.314, 0.321
============================== ================ ================ ================

Sensitivity with the shot noise through the chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed. The model counted the APD's shot noise in 8 GHz at the midband gain. It now takes each CTLE
code's own shot-noise bandwidth from the noise runs, integrates the noise to where the chain is 20 dB down
with the slicer's aperture as a sinc² weight, builds each bit from the pulse of its own edge, runs the worst
pair of searched bias code and trained CTLE code among the 20 seeds as the pattern itself, and quotes that
worst pair at -20 and -17 dBm. On that model the landed design missed the sensitivity and timing rows. The
runs are model bench runs of the working state after commit b7dd68b, named by their build folders.

Before any change (``build/m3_tt``, ``build/m3_fast``) training chose CTLE code 11 at typical and 10 at fast,
where the noise at the slicer is 5.10 and 5.66 µA input-referred with 27.6 and 21.9 GHz of shot-noise
bandwidth. The worst pair (code 254, CTLE 11) gave -13.24 and -14.51 dBm and a timing margin of 0.281 and
0 UI. At code 254 the shot noise on the ones was three times the circuit noise.

Attempt 1, a band limit (``build/c1_tt``, ``build/c1_fast``). Gate capacitance on the CTLE outputs
(``analog/ctle.sp``, 16 devices of 16 fins a side against the 650 ohm loads) puts a pole near 12 GHz. The
noise at the slicer at the trained code fell to 3.57 µA and 13.7 GHz at typical (code 01) and to 4.05 µA and
15.8 GHz at fast (code 10). But 9 and 10 of the 20 seeds still trained to codes 10 or 11, the worst pair (254,
11) gave -14.54 dBm at typical and -18.09 dBm at fast, and the best sensitivity lay at code 252, two below the
search's stop. It was kept. The capacitors raised the balance bench's largest LA offset after training from
1.28 to 6.24 mV at typical (a copy of commit 31982a1 with the CTLE netlist of 8f51402), within the 10 mV row,
and the mechanism is not run down.

Attempt 2, the CTLE step's choice and the search limit (``build/r2/model_*``). At the step's lowered bias
codes 01 to 11 counted within the spread of a count (43, 44 and 48 at typical), so the step now takes the
lowest code whose count is within half of the fewest and four more, and LIMIT resets to 10 in place of 30. The
sensitivity was -20.75, -20.80 and -21.29 dBm and the margin 0.500, 0.328 and 0.516 UI at typical, slow and
fast. The stop lay three codes below the best code and three below the top code, which left no headroom for a
breakdown above nominal.

Attempt 3, the bias supply's range (``build/r3/model_*``, then commit e525efc). The supply's offset moved from
4.05 to 4.084 V, so the top code gives M = 98.3 in place of 59, under the specification's bound of 100, and
the best gains (35 to 42) lie 1.5 codes lower in the range. LIMIT resets to 17, and a saturated count of 255
is never taken, since in logic case 16 it fell within half of a fewest of 180. At commit e525efc the search
stops at 250 or 251 at every corner, within two codes of the best code (251, 252 and 252). The sensitivity is
-20.79, -20.96 and -21.60 dBm and the margin 0.500, 0.344 and 0.594 UI at typical, slow and fast, so the
-22 dBm stretch is missed by 1.2, 1.0 and 0.4 dB. The lane at slow at that commit gives 0 errors in 128 bits,
0.964 UI and 312.2 mV at CTLE code 00 and bias code 250, with the model's eye 4.0 % from it. Pending as
``model_sensitivity_stretch``.

Planted CTLE fault stopped the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the sign-off run of commit cc2b895 the planted CTLE fault (``ctle_zero_capacitor_decade``) stopped the
model bench at slow, so its sensitivity row gave no value and the fault did not count as caught. The
small-signal figures raised an error where the estimated BER stays above 1e-12 up to 0 dBm, and the rising and
falling steps of the fault's slow tail settled to 848 and 791 V/A, too far apart for an edge wave. The
small-signal figures now take the top of the power range, and a pair whose steps disagree is run as the
pattern itself. The faulted model at slow then ran to its end with -7.95 dBm and 0 UI (model bench on a copy
with the fault's patch, commit 761ac28).

Transient stopped at its start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the ``dcoc`` in place the pulse transient stopped within its first 20 fs with the default solver, on a
branch of the bench loop or of the ``ctle`` control sources, so it runs with KLU. KLU is kept out of the noise
deck, where it is known to break ``.noise``. The bench loop that holds the sink at the photocurrent also
stopped the transient on the data edges, because the sink's own capacitive current passed through it, so the
loop's error is now low-passed at 160 Hz in the transients and at 160 MHz elsewhere. In either case the loop
is too slow to answer one pulse.

Drift read with the integrator's own offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drift run opened the loop onto 1 mV and read 10 LSB/µs/mV at typical, about eight times the rate
that the loop's crossover implies, because the closed loop had held the integrator at its own offset of about
8 mV. The run now opens the loop onto +1 mV and -1 mV and takes half the difference, and the photocurrent is a
parameter, since a ``reset`` between the two runs dropped its ``alter``. The run reads 1.16 LSB/µs/mV at
typical.

CTLE noise the same at every code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise at the slicer was taken from the noise run at code 01 for every code, so the CTLE step on the model
leaned toward the most boost and chose 11 at every corner. The noise run now gives each code's own noise
(``noise_by_code``) to the model's rates and to the lane model's CTLE step, and training on the model chooses
01 at typical and slow and 10 at fast (``model`` bench at commit 299a736). The pulses at codes other than 01
still come from the 01 pulse runs through the AC ratio of each code (pending as ``model_ctle_codes``).

Rated pulses linearised through the LA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model on the pulses at a rated power's levels took each bit's noise through the LA's local slope at
that bit, and gave -24.82 dBm at typical against -22.37 dBm from the small-signal pulse, because a bit that
drives the LA into limiting carries almost no noise there while the noise at the LA input can still flip it.
Errors are now counted at the LA input, after its pole and delay, which gives -22.66 dBm on the same run
(pulse runs at -22.37 and -17 dBm, typical, corner parameters of commit 74793bd).

Sensitivity beyond the sink's range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted CTLE fault (``ctle_zero_capacitor_decade``) was not caught in the sign-off run of commit aa23fd0.
Its small-signal sensitivity of -14.65 dBm led the pulse runs to -3.19 dBm, whose 8.9 mA average the bench
loop could not sink, and the model bench stopped with an error in place of a failing figure. A pulse run now
goes no higher than the power whose average photocurrent at the code lies within the ``dcoc`` transfer's
measured range, a sensitivity above it stands on the run there and says so, and a BER that stays above 1e-12
up to 0 dBm prints 0 dBm, the top of the searched range. With the fault applied the bench then printed 0 dBm
at typical (``model`` bench, commit aa23fd0 with the fix, run alone).

Search limit rule above the code range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench stopped with an error at fast when training chose CTLE code 10, because the noise at the
slicer there (4.60 µA) puts M_opt at code 255.0, above the code range, where the rule has no code to take the
second difference at. The bench now prints the rule's M_opt code and, above the range, the second difference
at code 255 (59.3 at fast, ``model`` bench at commit 299a736).

Jitter out in the tails
~~~~~~~~~~~~~~~~~~~~~~~

A 15-point Gauss-Hermite average over the sampling jitter has its outer nodes at 6.4 sigma, short of the 7
sigma where a 1e-12 bathtub lies, so it understated the jitter's share there. The jitter is now turned into
noise on each bit through the slope of that bit's waveform.

Model eye below the transistor eye
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's noiseless eye at the slicer was 370, 283 and 340 mV at typical, slow and fast (``model`` bench), 6
to 12 % below the 417, 300 and 387 mV of the ``lane`` bench. Loading the LA with the measured 1.6 fF of the
slicers and the ``dcoc`` sense pair in place of 6 fF moved the typical eye by under 1 mV, so the load is not
the cause. The model applies the LA's DC transfer before one fitted pole, which cannot swing past the DC
limit. The error is inside the 20 % that the specification allows and is not corrected.

Slicer decision noise
~~~~~~~~~~~~~~~~~~~~~

The model assumed 1 mV rms of slicer noise, and the ``slicer_noise`` deck of the block runs
(``rxlane/blocks.py``) now measures it. A DC point with the clock held in evaluate was set aside, because with
balanced inputs it settles in the state after a decision (pair drains at 24 mV). The deck holds ``dn`` and
``dp`` at the supply, where the pair carries its integration current, takes the white input-referred density
from ``.noise`` and the integration time from a free slicer until ``dn`` and ``dp`` have fallen by 0.2 V. The
``model`` bench at commit 068e668 gave 19.6 nV/√Hz over 13.7 ps (3.73 mV rms) at typical, 26.3 nV/√Hz over
16.9 ps (4.52 mV) at slow and 17.0 nV/√Hz over 11.6 ps (3.52 mV) at fast, and the runs at commit a8af01e
repeat them. The held pair works in triode at 0.09 V of drain to source with 0.22 mS of differential
transconductance, so the slicer is about four times noisier than assumed. Referred to the TIA input through
the 8.5 kΩ chain gain it adds 0.44 µA in quadrature to 5.0 µA, and the typical sensitivity moved from -22.19
to -22.18 dBm, both at code 253.

SAR comparator offset
~~~~~~~~~~~~~~~~~~~~~

The block runs now run the SAR comparator alone at the ``lpf`` of the operating sink current
(``rxlane/comparator.py``), a DC sweep to the preamplifier's balance and then a staircase of six 0.8 mV string
steps. Without mismatch the ``model`` bench at commit a8af01e gives thresholds of +0.005, +0.017 and -0.045 mV
at typical, slow and fast, so the comparator alone has no offset to speak of. The -0.30, +0.09 and -0.26 LSB
that the ``sar`` bench prints as its nominal offset come from whole conversions, where the string's settling
error at the firing adds to the threshold, and no run here separates the two. The comparator's input noise is
1.09, 1.93 and 1.06 mV rms, where the preamplifier gain is 7.3, 3.5 and 7.0, and the slow figure, about twice
the 1 mV that the model assumed, spread the stops at slow (Search margin at limit 15). At fast the trapezoidal
rule stopped the staircase at its last firing and sign-off voided the run by gear that followed, so gear now
runs first, and every staircase ran by gear at its first try at commit a8af01e.

Block run time
~~~~~~~~~~~~~~

The block runs took 402 CPU s at typical (model bench, commit fc2367e), mostly in operating points. The front
end's closed sink loop never converges by the direct Newton attempt, so every operating point spent 100
iterations on it and about 600 more on dynamic gmin stepping, about 4 s each. A DC sweep of an index through
the ``fetrim`` codes (116 s against 89 s) and ``.nodeset`` lines from one front-end point (354 s for
``fetrim``) were taken back. The front-end and ``dcoc`` decks now set ``.option noopiter gminfactor=1.5``, so
an operating point takes about 180 iterations and 0.9 s, because spice3 gmin stepping and source stepping both
fail on this circuit. The ``dcoc`` transfer is swept in 4 µA steps (within 0.009 LSB of the 2 µA table),
``ctle_codes`` drops the ``op`` ahead of each ``ac``, and ``fetrim`` takes code 0 from its first operating
point. At commit 3eb99fd the block runs took 248 CPU s at typical and 203 at slow with every table of the
corner parameters within 0.04 %. The model bench at typical gave the same sensitivity (-22.37 dBm), searched
code (252) and eye height (441.6 mV), and its CPU time fell from 910 to 734 s (commit 7e55f35).

Corner sweeps
-------------

Second lane run at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first crossing run, ``signoff sim signoff/lane.toml lane --corner slow --at temp=0``, started two lane
runs side by side, because the doubled-wire eye rows sit at the slow corner at ``cwire`` 0.3 fF and ``--at``
keeps them. With their block runs the step held four ngspice processes and was stopped. Both sweep scripts now
name the corner's own ``cwire`` at 1x, so every step is one lane run, and the lane steps pass ``-j 1``.

Benches that cannot run at the passive crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim`` refuses ``--at rscale`` and ``--at cscale`` for the ``noise`` and ``la_zero`` decks (``SIGNOFF
ERROR: the deck of bench noise never uses {rscale}``), although their cells carry both scales. At the two
crossings with moved passives ``scripts/deck_at.py`` therefore runs the deck through ``signoff sim`` at the
corner, sets ``rscale`` and ``cscale`` in signoff's copy of the deck and runs that copy again with the same
models and cells. The crossings table takes the noise and LA zero figures of those crossings from that copy.

Lane transient stopped at ss and 0 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the crossing of ss, 0.665 V and 0 °C the lane's operating point converged only with KLU, and the transient
(commit 44a87fa, ``make crossings``) stopped at 1.2775 ns with the step at 2.5e-24 s and "trouble with node
zero", 27 ps after the rising edge of slicer A's clock. Gear, the default ``abstol`` and ``chgtol``,
``trtol=10``, ``chgtol=1e-14``, a 10 ohm source for ``zero`` and KLU without ``rshunt`` each stopped between
1.2725 and 1.2775 ns. Sparse in place of KLU, with the same shunts, ran the deck to 2.5 ns, so the lane bench
now runs its transient on Sparse wherever only a KLU setting reached the operating point. The three corners
reach it with the first setting and do not change. The lane at that crossing then ran on Sparse (``make
crossings``, commit b618dc0) with 0 errors in 128 bits, an eye of 0.772 UI and 584.6 mV, and 1.1 % of model
agreement.

Block budgets at the crossed corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed. ``make crossings`` (commits 00ebbb2 and earlier) ran every block deck and the ``noise``,
``la_zero``, ``lane`` and ``balance`` benches at the four crossings. Every lane and balance row held, while
some block figures missed the plan's budgets, which were written for the three corners. The TIA gives 346.6
and 331 ohm and the S2D a gain of 2.38 and 1.97 at ff, 0.665 V, 110 °C and at ss with R and C at 0.8, the LA
gives 15.1 dB at the latter and 18.7 GHz in its first stage at ff with R and C at 1.2, and the slicer resolves
1 mV in 41 to 55 ps. The LA output swing follows its resistor loads, because its tails come from the reference
current, so it runs from 58 mV a side at ss with R and C at 0.8 (an eye of 104.8 mV) to 437 mV a side at ff
with R and C at 1.2 (713.5 mV). Pending as ``crossing_block_budgets``.

The crossings were run again at commit 588be06 (``make crossings``), with the TIA at 17 fins and 530 ohm and
the offset loop held over corners. The TIA now meets 350 ohm at every crossing (364 to 594 ohm), while the
S2D, LA and slicer figures above are unchanged, and no CTLE code has both its zero and its peak in the window
at any crossing (peaks of 5.5 to 13.7 dB). The lane holds every row where it ran, and the offset bench gives
2.09 to 3.08 mV after trim, but three rows now miss (next three notes), so no block budget can be shown not
to be needed yet. The budget rows stay as out of reach with their best figures.

Lane operating point at the transient's SAR code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed. At ss, 0.665 V and 0 °C the lane bench stopped with "Transient op failed" (``make
crossings``, commit 588be06). The bench tries its solver settings on the operating point at SAR code 18,
takes the first that converges (``rshunt=1e12 noopiter gminfactor=2``), and then runs the transient at code
19 with the same setting, which fails there after 406 CPU s. ``rshunt=1e12`` alone and with KLU converge at
code 19 to the same ``lpf`` of 95.37 mV. The fix is to search the settings at the transient's own SAR code.
Pending as ``crossing_lane_ss_cold``.

Integrator trim range at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed. The ``balance`` bench leaves one seed unbalanced at ss and 0 °C (11.84 mV at the LA) and
at ff with R and C at 1.2 (11.02 mV), because seed 12 ends at ``dcoc`` code 31, the end of the trim range.
The same seed takes codes 29, 29 and 26 at typical, slow and fast (sign-off run of commit 588be06). The trim
arms are resistors from the 0.4 V diode node, so the trim unit shrinks with R at 1.2, and the offset it must
cover grows at 0 °C; this cause is inferred from the two runs and not tested on its own. The fix is a wider
range or a trim current that does not follow the resistors. Pending as ``crossing_balance_dcoc_trim``.

Search code at the low-gain crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed. At ff, 0.665 V, 110 °C and at ss with R and C at 0.8 the chain gain falls to 3.96 and
2.36 kohm, the noise at the slicer referred to the pad rises to 3.95 and 4.12 µA against 2.89 µA at slow, and
the code of best sensitivity moves to 253 while LIMIT 17 still stops the search at 250, 3 codes off against
2 (model bench at the crossings, commit 588be06). These are the crossings where the S2D gain, and at the
second the LA gain, miss their budgets, so those budgets are needed. Pending as ``crossing_search_codes``.

Budgets met or looser than the lane needs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The TIA's 350 ohm at fast is met at 358 ohm since its feedback resistor went to 490 ohm, and the ``dcoc``
sinks at least 413 µA at every corner and 419 µA at every crossing, so both rows left ``signoff/pending``. The
``dcoc``'s 0.1 mW besides the sunk current is met at 300 µA, the top of the search's range, at every corner
(0.083 to 0.098 mW) and crossing (0.084 to 0.095 mW), and is exceeded only between 300 and 419 µA (0.114 mW at
typical, 0.125 mW at fast), which no training step or search reaches. The lane's energy per bit is 0.200 to
0.316 pJ/b against 0.6 pJ/b, so that row left ``signoff/pending`` too.

LA zero residual below the unit check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 0.665 V and 0 °C the ``la_zero`` deck prints 0.00076 mV, and ``signoff sim`` marked the row not
measured, because the value looks as if it lacked its prefix, so the run exited 1. The figure is right,
because the zeroed LA leaves microvolts, so the bench now lists ``zero_residual_mv`` in ``as_printed``.

Sign-off run time
-----------------

CPU time of the sign-off run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI must finish within 30 minutes on 8 cores, so the bench jobs of ``signoff run`` must sum to less than
about 11500 CPU s. In the sign-off run at commit f12c065 they summed to about 14000 s, with 1040 to 1387 s for
each of the four lane jobs, 622 to 694 s for the model, 680 to 911 s for the balance, 578 to 674 s for the
offset and 873 and 921 s for two of the sar jobs. Every change kept holds the seeds, the 15 mV sigma and the
128 compared bits. These changes were kept:

* The lane bench drives its clocks and photocurrent from B sources with the same piecewise-linear waves, which
  set no breakpoints (``rxlane.spice.clock_expression``, commit 9d699c4). Its operating point and transient at
  typical ran for 664 s against 993 s, with the eye width 0.5 % narrower (0.772 against 0.776 UI) and every
  other figure within 0.3 % of its value or of the LA swing.
* The lane bench's first operating-point aid is ``rshunt=1e12 noopiter gminfactor=2`` (commit 910583a), which
  saves 14 to 30 s a job with ``lpf`` within 10 nV.
* The balance sessions add ``gminfactor=1.5`` to ``klu noopiter``, and the offset bench's integrator decks
  take ``noopiter gminfactor=1.5`` (commit 2adf874), with every code and offset of the sign-off run but one
  0.01 mV difference.
* The ``dcoc`` deck of the block runs no longer runs its two drift transients, whose figure the corner
  parameters used only without the offset method's table, and a missing table now stops the block runs. They
  took 214 s against 238 s at typical, with the corner parameters unchanged to the last digit.

Taken back were ``.option minbreak=2p`` and gear integration (no fewer time points), step ceilings of 3 and
4 ps in the lane (the LA crossings moved by 0.95 and 2.2 ps, and 3 ps came back with attempt 4 of the next
note), a 16-bit preamble (it hid the ``lpf`` ripple of the first 16 bits, 0.0010 against 0.0129 LSB), a
B-source clock in the offset bench's slicer deck, a gmin factor of 2 in the block runs and a predicted bracket
for the nominal slicer table. The sign-off run of a clean clone at commit 6039a6e then took 1577 s in sign-off
and 1607 s for the whole ``.ci/run``, so the CI fit in 30 minutes.

Sign-off run with the flow and the faults
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a clean clone of commit 1ac9e24 took 1:04:50 on 8 cores and 22833 CPU s (380 CPU minutes),
against 30 minutes and 180 CPU minutes. The ``flow`` bench alone took 1672 s and 5643 CPU s, 65 CPU minutes of
it in detailed routing with 8 threads, and it started about 20 minutes into the run. The logic held 8122 cells
after repair, 928 of them the kit's asynchronous-reset flip-flops.

Attempt 1 made every register behind the two reset synchronisers reset synchronously (commit 34a9dfb), except
the ``rx_sar`` control, because the SAR bench releases reset before the first clock edge. The flow bench then
took 4847 CPU s with 3 threads, so the flip-flops were not what made routing slow.

Attempt 2 pads every cell by one site at 45 % utilisation and routes on M2 to M5 (commit e01c64f). Pin access
fell from about 8 CPU minutes to about one and the flow bench took 3771 CPU s with 3 threads and no violation,
but its three full detailed-routing passes still took 975, 1179 and 610 CPU s. The layout fault now stops
routing after iteration 0 (commit 1c288d3).

Attempt 3 narrowed the offset bench's bisection window and its first integrator sweep (commit e04b2d2) with
every trim code unchanged. ``.ci/run`` of commit d0d1f96 took 47:14 and 18047 CPU s (301 CPU minutes), and
that of commit 8af1c15 40:13 and 16145 CPU s (269 CPU minutes), with all four faults caught.

Attempt 4 moved the training harness and the logic bench to Verilator (Training reads at the clock edge), and
the lane and slicer transients to a 3 ps step ceiling (commit b8fde23). The lane at slow took 3932 time points
against 5794 with the eyes within 1.3 mV and 0.004 UI of the 2 ps runs, while 4 ps stopped on a collapsed time
step at fast. ``.ci/run`` of a clean clone of commit b7979dd took 43:54 and 15567 CPU s (259 CPU minutes) and
ended SIGNOFF OPEN with 24 of 25 items and all four faults caught.

The ``.ci/run`` of a clean clone of commit 50e6064 with an empty HOME on 8 cores ended SIGNOFF OPEN with all
four faults caught in 24 minutes and 149 CPU minutes (README, Set-up), within both figures.

Layout fault that stops placement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A layout fault that raised the core utilisation to 90 % with the cell padding left in stopped global placement
on 127.6 % utilisation after 177 CPU s of the flow. ``.ci/run`` on a clean clone of commit deb4b38 with it
took 34:14 and 12313 CPU s, but its fault check failed, because sign-off counts a fault as caught only when
its row goes from pass to fail, and a flow that stops gives the row no value. The fault that stops detailed
routing after iteration 0 is back, and ``.ci/run`` of commit b7979dd caught all four faults.

Reading wrap fault not caught
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In ``.ci/run`` of commit d0d1f96 the ``sar_reading_wraps`` fault was not caught. In the fault's copy the logic
bench's simulator found ``benches/model.py`` as the ``model`` package, because a module path that already held
the project root kept it behind the benches folder, so the bench crashed instead of failing case 20. The logic
bench and the training harness now put the root first. On commit 8f9bde9 the logic bench passes its 22 cases
and fails case 20 alone with the fault's patch, and ``.ci/run`` of commit 8af1c15 caught all four faults.

Sign-off run on two cores
~~~~~~~~~~~~~~~~~~~~~~~~~

CI can land on a machine of two cores and has 120 minutes. ``.ci/run`` of a clean clone of commit 3707560,
pinned to two CPUs with ``NUM_CORES=2``, took 119.6 minutes and 232.7 CPU minutes, with the flow started 42
minutes in. Three changes cut it.

* Synthesis mapped all 834 rising-edge registers to DFFHQx4, the largest flip-flop, whose pins crowd detailed
  routing. With the x4 flip-flops on the flow's list of cells not to use, the registers map to DFFHQNx1, the
  logic holds 7402 cells, and routing converges in fewer passes with the same slack (20.9 and 60.5 ps at slow,
  135.0 and 19.7 ps at fast) and no violation.
* At fast the lane deck rejected 1215 of 6188 time points at ngspice's default truncation error tolerance of
  7, and 52 of 3939 at 25, with the eye, errors, energy and ``lpf`` ripple at typical the same to four digits
  (lane bench at typical, commit 4605689).
* The SAR bench finds each seed's offset by single decisions in place of staircases (Offset by single
  decisions).

The table gives each job's CPU time in single bench runs, with two threads where the job has threads. The flow
and layout fault runs of commits 2931c24 and c5dce4a shared the machine with other flow runs.

================================= ================ ================== =================================
Job                               Before           After              Commits
================================= ================ ================== =================================
``flow`` bench                    1607 s           1203 s, 1296 s     2931c24, c5dce4a and 4152e16
``route_first_iteration`` fault   425 s            677 s              2931c24 and 4605689
``lane`` deck at fast             309 s            188 s              2931c24 (``trtol`` 7 and 25)
``sar``, typical, slow, fast      258, 234 s, none 108, 114, 130 s    c5dce4a and 97d2c9a
``logic``                         63 s (22 cases)  71 s (26 cases)    c5dce4a and cc22dbe
================================= ================ ================== =================================

The layout fault, which stops routing after its first iteration, still leaves 1611 violations, and its first
iteration costs more on the x1 flip-flops. ``.ci/run`` of a clean clone of commit 74793bd with an empty HOME,
pinned to two CPUs with ``NUM_CORES=2``, took 51:19 and 6017 CPU s (100 CPU minutes). It ended SIGNOFF OPEN
with 24 of 25 specification items met (``sar_offset`` misses at fast) and all four faults caught. Its jobs
printed the lane at 328, 311, 308 and 382 s (typical, slow, slow with 2x wire, fast), the model at 160, 138
and 156 s, the offset at 215, 206 and 184 s, the balance at 231, 159 and 224 s, the sar at 126, 106 and 114 s
and the flow at 1384 s.

Lane and model bench time
~~~~~~~~~~~~~~~~~~~~~~~~~

At commit 1ac9e24 the lane bench took 867, 791, 1876 and 771 CPU s (typical, slow, fast, slow with 2x wire)
and the model bench 653, 628 and 674 s. At fast the lane's first operating-point aid failed after 19 minutes,
because both slicer latches and the SAR comparator's latch sat on their metastable middle (both nodes at
0.336 V) and gmin stepping then failed at the slicers' trim varactors. The lane deck now starts each latch
with one node low by ``.nodeset``, and the aid converges at fast in 52 s with ``lpf`` within 0.1 µV. Block
runs shared between the lane and model jobs broke the rule that benches share no results, and so did one
Verilator build for the logic bench and the model's training, so both were removed again (commit 2931c24) and
every job makes its own in its own run folder. The RTL PRBS checker's next word is now one function of shifted
XORs in place of 64 mask reductions, equal to the masks on 40000 words of both patterns in Icarus. The model
bench at typical then took 172 CPU s alone, 96 s of it in block runs, with the same sensitivity (-22.37 dBm),
searched code (252) and search time (238.3 µs) as before.

Training reads at the clock edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The training of seed 1 at typical, on the corner parameters of the sign-off run of commit 8af1c15, counted
CTLE errors of 255, 151, 90 and 52 at codes 00 to 11 in Verilator against 84, 28, 15 and 9 in Icarus. The lane
model read the logic's state and wrote the demux bits in a callback on the rising 2 GHz edge, where the
logic's state changes, and there Icarus gives the values before the edge and Verilator those after it. The
model so started and stopped its data one word apart in the two simulators, and the scout counts ended at
another bias code. The model now reads and writes on the falling 2 GHz edge, where no state of the logic
changes, and the deserialiser captures each write on the next falling edge. Seed 1 then gives the same search,
trims, code and counts (255, 151, 90 and 52) in both simulators, in 7.5 s against 21 s in Icarus. The training
harness and the logic bench now run in Verilator, and the reset test, which looks for unknown values that
Verilator does not have, stays in Icarus.
