Design failures
===============

Each failure met while the lane was built is kept here with its cause and its fix, or with the reason it
still stands. Figures name the bench that showed them.

TIA
---

Bandwidth short at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sizing used 160 fins in each inverter device and a 470 ohm feedback
resistor. At the slow corner it gave 469 ohm and 6.2 GHz, below the 8 GHz of
the specification. The feedback resistor loads the inverter output, so the loop
gain was only about 5. The inverter now has 256 fins a device, the feedback
resistor is 400 ohm and a 20 fF capacitor at the output places the second pole
for a flat response. The slow corner now gives 415 ohm and 9.8 GHz with no
peaking.

Transimpedance low at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 1. The transimpedance is 288 ohm at the fast corner, below the 350 ohm that the
specification sets at the slow corner, because the feedback resistor follows
``rscale`` down to 0.8. This is not fixed. Raising the resistor until the fast
corner reaches 350 ohm would leave the slow bandwidth at about 8.0 GHz with no
margin. A higher loop gain would need more inverter current, and the fast
corner already draws 1.41 mW of the 1.5 mW allowed.

Attempt 2. The feedback resistor went from 400 to 490 ohm with ``Cshape`` left at
20 fF (0, 5, 10, 30 and 40 fF gave less slow bandwidth or some peaking).
``scripts/block_corner.py benches/blocks/tia_ac.sp`` at commit cc2cb6b gives 358 ohm
and 20.0 GHz at fast, 444 ohm and 14.0 GHz at typical and 519 ohm and 9.0 GHz at
slow, with no peaking and the power unchanged. The change was kept. The chain from
the pad to the LA output gains about 24 %, so the ``dcoc`` integrator capacitor went
from 17 to 21 pF and the front-end stand-in of ``benches/blocks/dcoc_step.sp`` from
8.5 to 10.6 kohm (8.5 kohm scaled by 444/357 ohm, not yet read from the model
bench). That deck then gives a crossover of 0.78 MHz at slow, 1.68 MHz at typical
and 3.10 MHz at fast with no peaking (see Supply power for the final 20 pF).

S2D
---

Gain limited by the load drop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first stage used plain resistor loads and gave a gain of 1.78 at typical.
With only resistors, the gain is at most the pair's gm/I times the DC drop
across the load, and that drop is fixed by the output common mode. PMOS current
sources now carry about three quarters of the pair current. The resistors then
set the gain without setting the drop.

Output common mode outside 0.45 to 0.55 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Resistors to the supply alone put the output common mode at the supply minus a
drop that moves with ``rscale``. With the supply at 5 % and ``rscale`` at 20 %,
no drop fits 0.45 to 0.55 V at both the slow and the fast corner. Each output
now has a pull-up and a pull-down resistor that divide the supply to 0.79, and
the pull-down does not move the ratio when ``rscale`` changes. The output common
mode is 0.45 to 0.55 V at every corner over the whole input range.

Tail current following the input common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tail runs at 0.12 V, below its saturation voltage, so its current changes
from 420 to 550 uA at the slow corner as the input common mode goes from 0.30 to
0.40 V. In an earlier sizing with load sources biased from ``ibias`` alone, the
output common mode moved by 43 mV over that range. The load sources are now biased by a copy of
one side of the pair and its tail, at the same current density and driven from
the low-passed reference. The shift is now 21 mV at the slow corner.

Bandwidth measured with the source impedance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bench took the bandwidth from the series test source, so the TIA
output impedance was counted in the stage response. It read 20.9 GHz at the
slow corner where the stage gives 30.8 GHz, and the stage was sized to 800 uA
and 0.89 mW at the fast corner. The bench now divides the differential output
by the voltage at the stage input. The stage was resized to 640 uA and takes
0.72 mW at the fast corner.

CTLE
----

Output common mode outside 0.45 to 0.55 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With plain resistor loads the output common mode is the supply minus the tail
current times a load that moves with ``rscale``. The tails hold their current at
every corner, so no load fits 0.45 to 0.55 V at both the slow and the fast
corner. PMOS sources now carry part of the load current, set by a common-mode
loop that compares the output common mode with 5/7 of the supply. The output
common mode is 0.46 V at slow, 0.50 V at typical and 0.53 V at fast.

Peak ratio limited by the tail output resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sizing had 48 fins in each input device and 280 uA a side. The sources
sat at 0.16 V, the tails ran near triode with about 2.3 kohm of output
resistance, and that resistance shunted the degeneration. The peak over DC was
7 to 10 dB, and raising the degeneration resistor did not raise it. Each input
device now has 320 fins and each tail 560 uA, so the sources sit higher and the
peak over DC is 12.8 dB at slow with code 01 and 13.9 dB at typical.

Peak ratio at the lowest input common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 1. This is not fixed. At the slow corner with the input common mode at 0.45 V, the
bottom of the range from ``s2d``, the tails are pushed back toward triode and the
peak over DC falls to 11.5 to 11.7 dB against 12 dB. At 0.475 V it is 12.6 to
13.0 dB. A cascode tail would raise the tail output resistance, but the lane allows it
only with a matching change in ``bias``.

``benches/blocks/ctle_ac.sp`` now repeats its four codes with the input common mode at
0.45 V and 0.55 V, the ends of the ``s2d`` output range. At commit 9d85fa6 the peak
over DC at 0.45 V is 11.49 to 11.74 dB at slow, 11.91 to 12.43 dB at typical and 11.64
to 12.86 dB at fast. At 0.55 V it is 14.70 to 15.12 dB at slow and 14.85 to 15.07 dB
at typical, above the 14 dB of the plan, and the DC gain at slow falls to 0.42.

Attempt 2. The input pair moved to ``nmos_slvt``, which lifts the sources and keeps
the tails saturated, and the degeneration resistor went from 2.8 to 2.35 kohm to hold
the peak ratio near 13 dB. The same deck on that working state gives at least 12.13 dB at every corner,
code and common mode (12.13 to 12.16 dB at fast and 0.45 V), and at most 14.42 dB
(typical, 0.55 V), with the zero codes spanning about the same frequencies. The DC
gain at slow and 0.55 V falls to 0.38 against 0.4, because with saturated tails the
DC gain follows the peak ratio. A 2.25 kohm resistor gave a DC gain of 0.39 there
and 11.86 dB at fast and 0.45 V, 2.1 kohm gave 11.42 dB at fast, and 700 ohm loads
with 2.35 kohm lowered the ratio and left the DC gain at 0.39. The change was taken
back, because it moves the DC gain past its budget. With the input at 0.55 V the
slvt sources sit so high that the pair itself nears triode at the 0.455 V output
common mode of slow, so its peak gain drops.

Attempt 3. The input pair stayed ``nmos_lvt``, and the tails went to 8 fins a device
at the same 560 µA, with their gate from a local mirror of the bias line (four
instances each of an nmos sink, a pmos diode, a pmos copy and a 2-fin nmos diode
at the tails' 5 µA a fin), so they need less drain voltage. With the 2.8 kohm
resistor the deck gives at least 12.52 dB at 0.45 V at every corner, but the DC
gain at slow and 0.55 V is 0.39 and the ratio rises to 14.4 to 14.8 dB at slow and
the nominal common mode. With 2.65 kohm it gives 12.22 to 13.76 dB at 0.45 V over
the corners and a DC gain of at least 0.408, but the ratio at the nominal common
mode is 14.11 to 14.49 dB at slow and 14.24 to 14.52 dB at typical, against 14 dB.
The change was taken back, because it moves the slow ratio at the nominal common
mode past its budget. Over the three corners, the four codes and the 0.45 to 0.55 V
input range the ratio spans about 2.3 dB with any of these resistors, more than the
2 dB between 12 and 14 dB.

LA
--

Output common mode outside 0.45 to 0.55 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Resistor loads with fixed tail currents put the output common mode outside 0.45
to 0.55 V at the slow or the fast corner, because the loads follow ``rscale``.
Each stage now takes part of its load current from PMOS sources set by a
common-mode loop against 5/7 of the supply. The output common mode is 0.47 V at
slow, 0.50 V at typical and 0.52 V at fast.

First stage bandwidth
~~~~~~~~~~~~~~~~~~~~~

With 96 fins in each second-stage input device, the Miller capacitance of that
pair held the first stage to 17 GHz at typical. The second pair now has 64 fins
and the first stage reaches 26 GHz at typical and 31 GHz at slow.

Residual offset of the output short
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A transmission gate across the outputs alone leaves the last stage's own
differential drive across the gate's resistance, about 15 mV for 230 mV of drive
through 30 ohm. While ``zero`` is asserted the second tail is now switched off
and two matched sinks from ``ibias`` hold the outputs at the working common mode.
With 75 mV of differential DC at the input the residual is below 0.06 mV at
every corner. The sinks later gave way to resistor dividers, because their
mismatch left a residual across the short (below).

Residual of the output short with mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 2 below fixed it. With 15 mV of threshold mismatch on every device, the
zeroing sinks and the pmos sources of the second stage drive a differential
current through the output short, which has several hundred ohms at the
0.5 V common mode. The balance bench reads the largest LA output difference
while ``zero`` is asserted over its twenty seeds as 20 mV at slow and 26 mV at
fast. The ``dcoc`` integrator no longer sees it (see the DC offset loop), but
the slicers are trimmed with ``zero`` asserted, so each slicer trim takes in
this residual and carries it as a threshold error once ``zero`` is released.

What the slicer trims must cancel follows from the offset loop. Once ``zero``
is released, the loop integrates the difference of ``la_p`` and ``la_n``, the
nodes that both slicers sample, and drives its average to minus the
integrator's own trimmed offset (under 1.3 mV at every corner on the offset
bench). Every offset ahead of the slicer inputs, the LA's own and whatever the
short leaves, is therefore gone in use, and the slicer trims must cancel the
slicers' own offset only. Whatever residual the inputs carry while the slicers
are trimmed becomes a threshold error of the same size once ``zero`` is
released. The integrator's trimmed offset does stay in the slicer threshold,
and only a slicer trim taken with the loop closed would take it in.

Attempt 1. The zeroing sinks were split into seven instances. The balance
bench still read 20 mV at slow and 26 mV at fast, and the split was kept
because it did no harm.

Attempt 2. The slicer inputs are the LA outputs in the lane, so the short
already sits at the slicer inputs, and a short behind series resistors would
need a switch far below the resistors, which then slow the slicer input. The
residual comes instead from transistor currents that carry their mismatch into
the shorted outputs. While ``zero`` is asserted the second-stage load sources
are now switched off and the zeroing sinks are removed, and each output is
held by its load resistor and a 2.8 kohm resistor to ground through a switch
of four 8-fin instances. The divider of ideal resistors holds the common mode
at 5/7 of the supply (``la_zero``: 0.499 V at typical, 0.475 V at slow, 0.523 V
at fast), and only the switch mismatch, about 0.1 mV, reaches the outputs.
``la_zero`` gave a residual of 0.0036, 0.057 and 0.0014 mV at typical, slow
and fast. The LA gain is unchanged, and its bandwidth falls by 0.2 to 0.3 GHz
at typical and slow (``benches/blocks/la_ac.sp``, 16.2 and 16.6 GHz against
16.4 and 16.8 GHz), the cost of the switch capacitance behind ``Rzero_p``. ``benches/balance.py`` at typical, run outside sign-off on the
corner header that sign-off writes and the netlists of ``analog/``, with this LA
in the working state after commit 8ca478c, gave
a worst zeroed residual of 0.069 mV over the twenty seeds against 23.6 mV, with
no unbalanced seed, 1.60 mV of LA offset after training and a lowest ``lpf`` of
4.86 LSB. At fast the same run gave 0.045 mV against 25.6 mV, no unbalanced
seed, 1.88 mV of LA offset and a lowest ``lpf`` of 4.59 LSB. At slow it gave
0.23 mV against 20.2 mV, but 4 of the 20 seeds (7, 11, 16 and 19) left the integrator within 50 mV of its
rail at 300 µA, which the bench counts as a sink at its end stop, with up to
4.55 mV of LA offset. The draws of the blocks placed after the LA moved with its
device count, so every seed's ``dcoc`` devices drew new thresholds. With eight
idle transistors added to a copy of the LA, so that the ``dcoc`` draws repeat
those of the earlier run, the same four seeds balanced with 2.2 to 3.0 mV of
LA offset and their earlier trim codes (seed 7's ``dcoc`` code moved by one). The end stops therefore come from the
``dcoc`` headroom near 300 µA at slow (see the sink range and slope of the DC
offset loop), which the new draws reach on a fifth of the seeds, and not from
the LA. The LA change is kept, and the ``balance_seeds`` row at slow fails
until the ``dcoc`` gains headroom at 300 µA. With this LA,
``signoff sim signoff/lane.toml lane --corner tt`` (working state after commit
a9f371a) gave 0 errors in 128 bits, an eye of 0.892 UI and 369 mV, 0.18 % of
model agreement, 0.2457 pJ/b and 0.0053 LSB of ``lpf`` ripple, against
0.892 UI, 368.9 mV, 0.14 %, 0.246 pJ/b and 0.0053 LSB in the sign-off run. Its doubled-wire run was stopped by hand and
gave no figure.

Common mode while zeroing at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The zeroing sinks first matched the nominal 1 mA of the second tail. At slow the
tail delivers only about 690 uA, because its drain sits at 0.11 V, so the sinks
pulled harder than the tail and the PMOS sources ran out of range. The common
mode fell to 0.446 V. The sinks now carry 700 uA in total, the common-mode loop
trims the rest, and the common mode while zeroing is 0.47 V at slow. The sinks
were later replaced by resistor dividers (see the residual of the output short
with mismatch), which hold 0.475 V at slow.

DC offset loop
--------------

Integrator at its rail at 300 µA at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the LA's new zeroing and the ``dcoc`` of the sink range and power entries below,
``signoff sim signoff/lane.toml balance --corner slow`` (commit 6fd6e7c) left 2 of 20 seeds (11 and
16) with the integrator output within 50 mV of the supply at 300 µA, although both balanced with 4.2
and 3.5 mV of LA offset. The nominal ``dcoc_transfer.sp`` run at slow put ``vint`` at 0.549 V at
300 µA, 66 mV under the bench's limit, and the branch's 4 kohm degeneration took 0.18 V of it. The
degeneration is now 3 kohm, which puts ``vint`` at 0.501 V. The same balance run (commit b223e3c)
then gave 0 unbalanced seeds and 2.57 mV of worst LA offset. The closed loop in ``dcoc_step.sp`` has
no peaking at any corner, and its -3 dB point moved from 0.75, 1.77 and 3.67 MHz to 0.90, 2.66 and
12.5 MHz at slow, typical and fast. The fast figure is not a real change of speed: the closed loop
there runs flat near -3 dB from 4 to 8 MHz (-3.1 and -3.5 dB before, -2.6 and -2.7 dB after), so a
small lift moves the crossing of -3 dB far along that shelf.

Gate-referred lpf cannot reach the SAR range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``lpf`` on the gate of the degenerated branch, ``lpf`` is the branch
gate-source voltage plus the degeneration drop. A slope of 0.38 LSB/µA needs
about 0.45 V of degeneration drop at 300 µA, and the gate-source voltage on
top of it puts 300 µA above 120 LSB at typical and above the supply at slow.
The integrator now drives the branch gate, and ``lpf`` is the degeneration
voltage amplified by a resistor-ratio amplifier (gain 3.1, pmos input pair,
pmos output device into a grounded divider), so ``lpf`` is zero at zero
current and tracks the SAR string resistor.

Mirror ratio moved with current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut mirrored the branch current through a pmos diode and an nmos
diode. Their drain voltages differ from the copies by up to 0.2 V, and the
ratio from sink to branch moved from 9.8 at 30 µA to 7.1 at 420 µA. Two small
amplifiers now hold the branch drain and the mirror drain at the sink drain
voltage. The ratio stayed within 8.07 to 7.98 from 20 µA to 420 µA at typical,
but the amplifiers could collapse to zero current in the lane and were removed
again (see the last entry of this section).

Slope window missed
~~~~~~~~~~~~~~~~~~~

Attempt 1. The slope window (0.38 LSB/µA minimum, 300 µA inside 120 LSB) leaves 5 % for
every error together. The readout amplifier offset moves by about 2 mV over its
input range, which lowers the slope below 40 µA (0.373 LSB/µA minimum at
typical). The SAR string current and the sink current come from different
mirrors of the reference, and their drain-induced barrier lowering differs by
corner, so the slope in LSB moves by about 10 % at slow and fast. With the
plain mirrors of the last entry, ``benches/blocks/dcoc_transfer.sp`` gives a
lowest slope of 0.34 LSB/µA at typical and 0.31 LSB/µA at fast, and 300 µA
reads 136 LSB at slow. This is not fixed. The fix is a
string current that copies the nmos reference at a matched drain voltage, or
a readout gain set from the string current itself.

Attempt 2. The readout amplifier was replaced by a pmos copy of the branch load
(see Readout clamp near zero). The same deck gave 0.20 LSB/µA at slow, where the
copy runs out of headroom above 250 µA, and 300 µA at 121 LSB.

Attempt 3. The branch load, the sink copy and the ``lpf`` copy went from 4 to 8 fins
a device, to lower their overdrive. At commit 111bc4e the deck gives a lowest slope
of 0.25 LSB/µA at slow, 0.348 at typical and 0.337 at fast, and 300 µA reads 123.6,
116.4 and 110.5 LSB. The change was kept for the sink range (next entry but one) and
does not meet this budget. At slow the ``lpf`` copy still has only 0.14 V across it at
300 µA, because ``lpf`` must reach about 0.52 V there on a 0.665 V supply.

Attempt 4. On top of Attempt 3, every sink instance got a 1.6 kohm source resistor
and every nmos diode instance 6.4 kohm (40 mV at the top of the range), so that the
mirror ratio follows the resistors more than the drain voltages. The deck gave
0.247 LSB/µA at slow, 0.355 at typical and 0.343 at fast, and the largest sink at
slow fell from 413 to 396 µA. The change was taken back. The slope falls with
current mainly because the ``lpf`` copy's drain voltage falls as ``lpf`` rises, and
its low-current value moves by about 7 % either way between corners with the SAR
string current (4.24, 3.93 and 3.38 mV LSB at slow, typical and fast), which the
``dcoc`` cannot follow. Both are outside this block.

Sink range at slow
~~~~~~~~~~~~~~~~~~

Attempt 1. With the branch device on ``nmos_rvt`` (see Integrator gain at the
smallest current), ``benches/blocks/dcoc_transfer.sp`` at commit bda9803 gives a
largest sink of 385 µA at slow against 400 µA, and 419 µA at typical and fast. The
branch load's diode voltage leaves the branch device too little drain voltage at
the top of the range on the 0.665 V supply.

Attempt 2. The branch load and its two copies went from 4 to 8 fins a device (the
change of Attempt 3 above). At commit 111bc4e the deck gives 413 µA at slow and
419 µA at typical and fast. The largest ``residual_spread_mv`` at slow fell from 43
to 6.8 mV, ``benches/blocks/dcoc_sink_noise.sp`` gives the same noise at typical
(0.82 µA at 300 µA), and ``benches/blocks/dcoc_step.sp`` gives 0.79, 1.71 and 3.16
MHz with no peaking. The change was kept.

Supply power
~~~~~~~~~~~~

``benches/blocks/dcoc_transfer.sp`` now puts the block on its own supply and reports
its power at 300 µA and the largest over the sweep, both without the sunk current.
At commit 70024c6 it gave 0.099, 0.110 and 0.119 mW at 300 µA at slow, typical and
fast, and 0.116, 0.136 and 0.150 mW at the 413 to 419 µA end of the range. About
three quarters is the branch and its two copies, which each carry the branch
current.

Attempt 1. The sink copy now carries half the branch current into a diode of half
the fins (the sink is sixteen times the diode, so the ratio stays eight), and the
integrator's second stage runs at 10 µA with its zero resistor doubled to 16 kohm.
The integrator capacitor went from 21 to 20 pF to keep the slow crossover above
0.7 MHz. At commit 0e9eaf2 the deck gives 0.083,
0.091 and 0.098 mW at 300 µA and 0.098, 0.114 and 0.125 mW at the end of the range,
with every transfer figure unchanged. ``benches/blocks/dcoc_step.sp`` gives 0.75,
1.77 and 3.67 MHz with no peaking and at most 0.018 LSB left at the end of the wait,
and the sink noise at typical is unchanged. The change was kept. It meets the budget
up to 300 µA, the top of the search, and not at the end of the sink range.

Miller zero in the integrator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two-stage integrator uses a Miller capacitor for more than 60 dB of DC
gain. With the full pair current folded onto the drive node, the Miller
feed-forward path gave a proportional loop gain above one, and the closed loop
did not roll off near 1 MHz. The folds now copy one eighth of each side, so the
capacitor is small and the right-half-plane zero sits about ten times above
the crossover. With the plain mirrors of the last entry the capacitor is 8.5 pF,
and ``benches/blocks/dcoc_step.sp`` gives 0.89 MHz at slow and 2.03 MHz at typical
with no peaking.

Integrator offset and gain at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The folded pair has a systematic offset of about -7.8 mV at typical, because
the fold copies work at other drain voltages than the diode loads. The trim
nulls it near code -8, which leaves about 24 mV of range on that side. At slow
the residual at the sense inputs moves by 10.5 mV between 10 µA and 400 µA of
sink current, so a trim found at one current does not hold across the range.
A higher gain first stage (cascoded folds) is the fix.

Regulated mirror collapsed to zero current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the transistor lane at typical, about 1.4 ns into the data, the two
amplifiers that held the branch drain and the mirror drain at the sink voltage
fell into a state with no current. With the pmos gate high the copy carried
nothing, the mirror drain fell, and its amplifier drove the sink gate to 1 mV.
The sink turned off, the TIA input moved, and the lane made 59 errors in 128
bits. Both amplifiers are gone. The branch load and the mirror input are plain
diodes, so every mirror carries the branch current and the sink cannot turn
off while the branch conducts. The diodes, the copy and the sink are stacked
pairs of equal devices, which act as longer channels. The ratio from sink to branch
now moves from 9.3 at 20 µA to 7.7 at 400 µA at typical, and the model reads
it from the transfer table. The sink drain capacitance falls from 13.7 fF to
6.9 fF. The higher ratio at low current raised the loop gain, so the
integrator capacitor went from 7.5 pF to 8.5 pF to keep the crossover at
0.89 MHz at slow. The slope window is missed by more than before. The slope
runs from 0.34 to 0.42 LSB/µA at typical with 300 µA at 120 LSB, its minimum
is 0.35 LSB/µA at slow with 300 µA at 136 LSB, and 0.31 LSB/µA at fast.

Readout clamp near zero
~~~~~~~~~~~~~~~~~~~~~~~

With 15 mV of threshold mismatch on every device, ``lpf`` read zero on two
seeds of twenty while the sink carried 29 and 75 µA. The readout amplifier
had a 2-fin pmos pair and mirror loads, so its input offset was about 25 mV
sigma, and its output cannot go below ground. A positive offset therefore
hid the bottom of the transfer, and a negative one would have lifted it. The
amplifier is gone. A pmos copy of the branch load (eight stacked pairs of 4
fins, split so that its ratio averages) drives ``Rlpf`` (12.4 kohm, the
string's resistor type). A copy carries no current when the branch carries
none, so ``lpf`` is zero at zero current on every seed and has no offset to
clamp it. Mismatch now moves only the slope. ``lpf`` is a 12.4 kohm node with
4 pF, so you must count its 50 ns time constant when you load it with the SAR
comparator.

The copy needs headroom that the amplifier did not. At slow the stacked copy
has only 0.15 V across it at 300 µA, and ``benches/blocks/dcoc_transfer.sp``
gives 0.45 LSB/µA up to 150 µA, 0.35 at 250 µA and 0.20 at 300 µA, with
300 µA at 121 LSB. This is not fixed. An unstacked copy with its ratio set
for the shorter channel, or a lower ``lpf`` swing with a matching string,
would keep the slope to the top of the range.

Integrator gain at the smallest current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow and 5 µA of photocurrent the branch carries about 2 µA, and with an
lvt branch device the integrator output ``vint`` sat at 0.15 V. The second
stage of the integrator was then in triode, its gate rose to 0.56 V, and the
LA output of one seed stood at -20 mV at 5 µA against +2.6 mV at 300 µA. The
branch device is now ``nmos_rvt``, which raises ``vint`` by about 70 mV at
every current (0.24 V at slow and 2 µA, 0.54 V at 37 µA).

Integrator zeroed through a mismatched LA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While ``zero`` is asserted, the LA outputs were meant to be equal. With
mismatch on every device the zeroing sinks and the pmos sources of the second
stage drive tens of µA of differential current through the output short, and
one seed showed -41 mV between ``la_p`` and ``la_n``. The ``dcoc`` trim then
nulled that residual rather than the integrator's own offset, ran to its end
on some seeds, and left the LA output at about -40 mV once ``zero`` was
released. The integrator is now zeroed at its own gates. Each sense input
passes through 200 kohm, and a transmission gate shorts the two gates while
``zero`` is asserted. The gates draw no current in use, so the resistors add
no offset, and of a 41 mV residual only about 0.3 mV reaches the pair.

Fold mirror offset
~~~~~~~~~~~~~~~~~~

The folds copied 2 fins of each 16-fin diode load in weak inversion. Every
fold device has its own 15 mV draw, and four of them (two pmos copies, the
nmos diode and its copy) gave the integrator an input offset of about 20 mV
sigma against a trim of ±32 mV. The pair and the diode loads are now 32
instances a side and the folds 4 instances each, which keeps the one-to-eight
ratio. Each diode load, fold copy and nmos turn also has a source resistor
with 40 mV across it (8 kohm for the loads and 64 kohm for the copies), which
halves each mirror error. A first try with 0.1 V across the loads failed,
because the trim can double the current of one diode load and the larger
drop then pushed the input pair into triode.

Trim step at the major carry
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim pulled current out of one diode load for trim0 to trim4 and out of
the other for trim5, so between codes -1 and 0 the total drawn jumped from
zero to 63 units. The fold currents and their systematic offset moved with
it, and the step between those two codes was 5.7 mV instead of 1 mV (26 mV
with the first degeneration). On the balance bench five seeds of twenty
landed on code -1 with 23 to 51 mV left at the LA output. Every bit now steers
its own current to one diode load or the other through a pair of switches, so
the total drawn is constant and one code moves one unit of 0.14 µA. The
nominal typical step is 0.96 mV at every code. The folded pair sits about
4 mV off without mismatch, so a fixed 600 kohm draws four units from the right
diode load, and the nominal code with ``zero`` asserted is 0 at typical.

Sink range short on some seeds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The branch copy, the nmos diode and the sink were single stacked pairs. With
their own draws the sink-to-branch ratio spread by about 20 % at the top of
the range and much more in weak inversion, so on one seed the sink reached
its end stop at 285 µA, and on another the sink carried only 2 µA for 1 µA of
branch at the smallest current, which made one front-end trim code move
``lpf`` by about 3 LSB. They are now 8, 4 and 16 parallel stacked pairs.

Data pattern on lpf
~~~~~~~~~~~~~~~~~~~

During PRBS7 at slow, ``lpf`` moved 2.4 mV peak to peak with the bits just
received. The lane run showed the integrator output ``vint`` following the LA
output directly (13 mV peak to peak, correlation -0.97 one UI late), the
branch source 4.9 mV and the sink mirror gate 10 mV, so the sink current
carried the pattern too. The integrator pair saw the full LA swing and its
Miller and zero network passed the steered current to ``vint`` without
integrating it. Two poles now keep the pattern out. The series resistors of
the previous entry form 32 MHz with 25 fF on each gate, so the pair works
on the averaged signal, and 100 kohm with 270 fF between ``vint`` and the
branch gate (5.9 MHz at typical, 4.1 MHz at slow) removes what remains. With
the final circuits ``signoff sim signoff/lane.toml lane`` gives
``lpf_ripple_mv`` of 0.023 at typical and 0.009 at slow over the 128 compared
bits, with no bit errors. ``benches/blocks/dcoc_step.sp`` gives a crossover of
0.75 MHz at slow, 2.09 MHz at typical and 4.05 MHz at fast, with 0.02 dB of
peaking at fast.

Sink mirror noise in the band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sink copies its diode eight times over, and with it the channel noise of
the diode, the branch copy and the branch. ``benches/blocks/dcoc_sink_noise.sp``
(sink current noise from 10 MHz to 16 GHz) gave 3.7 µA at 103 µA of sink
current at typical with the plain mirrors and 2.0 µA after the mirrors were
split into stacks, against 1.4 µA for the TIA and S2D together. It set the
input noise of the model, which pushed M_opt to codes 254 and 255 at -20 dBm,
and the search limit had been raised to 40 to follow it. A 10 kohm and 800 fF
low-pass now sits between the diode and the sink gates (20 MHz at typical), so
only the sink's own channel noise and the resistor's reach the pad. The same
deck gives 0.57 µA at 100 µA and 0.78 µA at 250 µA at typical, and the model
bench's input noise with the sink in place is 1.70 µA at typical.

Loop peaking with the chain's real gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/blocks/dcoc_step.sp`` closed the loop through a 2.8 kohm stand-in for
the front end, while the chain from the pad to the LA output has 8.5 kohm at
typical (model bench, ``chain_gain_kohm``). With 8.5 kohm the same deck peaked
by 18 dB at typical and 28 dB at fast, because the feed-forward through the
Miller capacitor gave a proportional loop gain that no longer fell below one
before the input, branch and sink filters. A larger integrator capacitor alone
did not help: 50 pF still crossed at 7.8 MHz. The zero resistor in series with
the Miller capacitor is now 8 kohm, which cancels that path, and the capacitor is
17 pF. The deck now uses 8.5 kohm with its stand-in pole at 160 MHz and gives a
crossover of 0.80 MHz at slow, 1.75 MHz at typical and 3.2 MHz at fast with no
peaking, and at most 0.017 LSB left at the end of the 3 µs wait.

Loop bandwidth over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

What failed: ``benches/blocks/dcoc_step.sp`` gave a closed-loop -3 dB point of 0.90, 2.66 and
12.46 MHz at slow, typical and fast, with 2.0 and 4.3 dB of peaking at the crossings with R and C
x1.2 at fast and x0.8 at slow. Cause: the 16 kohm nulling resistor followed ``rscale`` while the
second stage's 1/gm followed the temperature, which left a zero between 1.6 and 2.6 MHz, at the
crossover, and a shelf at fast; the branch-gate and sink filters (5.9 and 20 MHz) added phase.
Fix: the second stage runs from a beta-multiplier constant-gm bias, so its 1/gm equals the 3.0 kohm
nulling resistor within 0.1 kohm at every corner; the branch-gate, sink and input filters moved to
400, 40 and 130 MHz, a regular-threshold second stage holds the folds balanced, and 32.2 pF centres
the loop. Run: the step deck at the three corners and the four crossings of doc/crossings.md (Datasheet,
Block figures). What stays: slow and fast lie 3.47 times apart against the window's 3.57, because the
pair's weak-inversion transconductance, the branch's partly degenerated one and the capacitor all fall
at slow (hot, R and C x1.2); at 300 µA the loop runs 1.3 times faster, 3.24 MHz at fast.

Front-end offset trim
---------------------

Sink-only loop at its end stop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset loop can only sink current. With 15 mV of threshold mismatch on
every device, the front end (TIA against its replica, S2D, CTLE and LA)
carried an offset of about 90 µA sigma referred to the pad, and on nine seeds
of twenty its sign asked the sink for less than nothing. The sink then sat at
zero with the LA output at -121 to -488 mV. Two changes fix it.

The large matched devices of ``tia``, ``s2d``, ``ctle`` and ``la`` are split
into parallel instances (16 for the TIA inverters, the S2D pair and the CTLE
and LA pairs, 8 to 14 for the tails and pmos sources), so that each averages
its mismatch like one large device. An open-loop sweep of twelve seeds at
typical gave 8.5 µA rms from the TIA and replica, 16 µA from ``s2d``, 21 µA
from ``ctle`` and 6.5 µA from ``la`` after the split, against 33, 49, 72 and
39 µA before. The CTLE's two tails remain the largest part.

``fetrim`` then corrects the rest in both signs. It is a signed 7-bit current
DAC on the replica TIA input, built from resistors, which carry no threshold
mismatch, so its steps stay monotonic at the major carry. A 9.3 kohm resistor
from the supply sources 64 units, and binary arms of 540 kohm down to
8.4 kohm sink 1 to 64 units through switches whose fins follow their weight.
The 64-unit arm is on for codes 0 and up, so code 0 carries no net current.
A positive code sinks current from the replica input, which raises the
replica output and with it the sink current that balances the loop. The unit
is 0.62 µA at the replica (2.5 µA at the pad, about 0.9 LSB of ``lpf``) at
typical. It follows the trip point over ``rscale``, so the range at the pad is
±128 µA at slow, ±160 µA at typical and ±208 µA at fast. The balance bench
measures a front-end offset of 19.3, 27.9 and 39.4 µA sigma at the pad at
those corners, so the range covers 5.3 to 6.6 sigma. The DAC draws from
``vdd_tia``.

The DAC's noise reaches the signal only through the replica output, which the
S2D low-passes at 2 MHz. With every arm on, the resistors give about
2.4 pA/√Hz at the replica input, 3.4 nV/√Hz at its output and about 6 µV rms
after the low-pass, which is 17 nA rms referred to the pad against 1 to 2 µA
of front-end noise.

Training sets the trim at the smallest photocurrent of the search (5 µA), so
that the reading floor(4 ``lpf`` / LSB) is at most ``FRONT_TARGET`` and the
next code up reads above it. The final ``lpf`` therefore lies less than one
trim step (about 4 quarter LSB) below the target. A target of 24 quarter LSB
keeps ``lpf`` at least 4 LSB above zero, and 3 of those 4 LSB are kept for
the offset of the SAR comparator, which is designed for about 1 LSB sigma.

``signoff sim signoff/lane.toml balance --corner CORNER`` gave the figures
below with the final circuits, 20 seeds a corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typical
     - fast
   * - Unbalanced seeds
     - 0
     - 0
     - 0
   * - Largest LA output offset after training
     - 4.0 mV
     - 1.4 mV
     - 1.5 mV
   * - Lowest ``lpf`` at 5 µA
     - 5.29 LSB
     - 5.41 LSB
     - 4.99 LSB
   * - Front-end trim codes
     - -14 to 24
     - -15 to 29
     - -19 to 30
   * - ``dcoc`` trim codes
     - -17 to 20
     - -18 to 23
     - -15 to 21
   * - Front-end offset at the pad, sigma
     - 19.3 µA
     - 27.9 µA
     - 39.4 µA
   * - CPU time
     - 306 s
     - 1202 s
     - 1390 s

The CPU time was well above the few minutes a corner that the bench should
take, and the sign-off run at commit 9def115 took 1694 s at typical and 1587 s
at fast against 274 s at slow. Timing each operating point of seeds 1, 3 and 4
at typical showed that a typical point takes 0.5 to 3 s of gmin stepping, and
that a point on which KLU failed both gmin and source stepping then ran
ngspice's transient operating point for 150 s or more before it gave up. Sparse
solved those points in about 1.5 s. The decks now set the optran times to
zero, so a failed point falls to Sparse at once. With the same seeds, sigma and
photocurrents, ``benches/balance.py`` at typical (commit 8ca478c, run outside
sign-off on the corner header that sign-off writes and the netlists of
``analog/``) took 762 s, and every seed trained to the same dcoc and front-end
codes as in the sign-off run, with the same printed figures. With the LA of
the next section the bench took 754 s at typical and 663 s at fast. These CPU
times were taken with a load average of 10 to 17 on the 8 cores, and the same
seed took from 42 to 64 s in two runs, so they carry about 20 % of spread. The
bench still takes more than the 500 s a corner that the whole sign-off can
afford, because every point needs 1 to 3 s of gmin stepping from zero.

Starting each point from the last solved one, by reloading the deck with the
last point as a ``.nodeset`` (the draws repeat because the seed option comes
first), was tried on seeds 3 and 4 at typical and dropped: Newton from the
previous trim step failed on all but two points of each seed, and each failure
cost 0.3 to 0.8 s before the gmin stepping that the point needed anyway.

Lane eye after the balance changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not understood yet. With ``fetrim`` in place, the split devices and
the new ``dcoc``, ``signoff sim signoff/lane.toml lane`` gives an eye of
367.9 mV and 0.892 UI at typical and 282.8 mV and 0.860 UI at slow, against
416.6 mV and 0.94 UI and 299.5 mV and 0.924 UI before, and the 0 degree clock
sits 5.6 ps after the eye centre at typical. Both corners make no bit errors
in 128 bits. The block decks of ``tia``, ``s2d``, ``ctle`` and ``la`` give the
same gain, bandwidth and common mode as before at all three corners, so the
change lies in how the blocks act together in the lane. One candidate is the
sink current, which no longer follows the data pattern and so no longer
restores the baseline within a few bits.

Slicer
------

Hysteresis from the SR latch load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the NAND SR latch on the regenerating nodes, a slow differential ramp
flipped the output at +18 mV going up and at -18 mV going down at typical. The
gate capacitance of the latch inputs depends on the state held, so the previous
decision unbalanced the nodes. Each regenerating node now drives its own
inverter, which sees the same state at every precharge, and the NOR latch sits
behind them. The hysteresis fell below the 1 mV resolution of the ramp.

Trim step too coarse with switched capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Capacitors switched onto the pair drains moved the threshold by about 240 mV
per fF near zero, so a 3 mV step needs about 12 aF. One minimum switch and the
0.15 fF wire estimate on its floating terminal already gave about 11 mV, and
the one-sided curve compressed by a factor of about 2.8 over the range. The trim
now moves nMOS varactors between the two pair drains: each bit loads one side
and unloads the other by the same fin count, so the total load stays constant
and the threshold is linear in the code. Code zero is centred by one fixed fin.

Varactor terminals bounced by kickback
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With minimum inverters driving the varactor terminals, code zero sat at +20 mV
and the range was only ±35 mV. The pair drains swing by the full supply each
clock and pulled the 32-fin terminal through the inverter's on resistance. The
drivers now scale with the weight they hold (1 to 16 fins), which put code zero
within 0.3 mV and restored the range.

Decision slowed by a common dip of both nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 1 mV both regenerating nodes fall together to about 0.4 V before they part.
The output path then waited for the losing node to recover, and the output
settled 63 ps after the clock at typical. The set and reset inverters now have a
low trip point, the latch outputs are buffered by NOR stages that fall straight
from the opposite input, and the typical figure is 42 ps.

Resolve time over its budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 1. The specification's 40 ps for a 1 mV input is not met: the slicer bench gives
42 ps at typical and 55 ps at the slow corner. The trim varactors (64 fins on
each pair drain) set most of the pair drain capacitance, and the first phase of
the decision takes about 20 ps at typical. A shorter resolve time needs either a
smaller trim range or a trim element that does not load the pair drains.

Attempt 2. The input pair and the tail went from 14 to 22 fins.
``scripts/block_corner.py benches/blocks/slicer_tran.sp`` on the working state of
commit cc2cb6b gave 51.1 ps at slow and 31.4 ps at fast, and the trim range at slow
fell from 74 to 65 mV, because the larger pair drains dilute the varactors. The
change was taken back.

Attempt 3. The trim pair of the next entry replaced the varactors (commit 6025ead).
The bench gives 47.3 ps at slow, 34.9 ps at typical and 27.7 ps at fast. With both
tails at 20 fins instead of 14 it gave 46.8 ps at slow. The change was taken back
with the trim (commit e2dde5d). At slow the pair drains now fall within 10 ps, and
the rest is regeneration from the common dip and the three gates to ``outp``.

Attempt 4. On top of Attempt 3, the NOR latch pulldowns driven by ``set`` and
``reset`` went from 2 to 6 fins, because the rising output waited about 16 ps for
the latch node. A copy of the bench's resolve transient alone gave 42.7 ps at slow
(10 fins gave 42.9 ps, latch pmos of 6 fins 45.6 ps, latch nmos of 8 fins 43.4 ps,
output pullups of 10 fins 42.4 ps, and set and reset inverters of 3 and 1 fins or
1-fin precharge devices kept the output from toggling). The full bench at slow, on
commit 6025ead with this edit, gave the same 42.7 ps with the trim figures of the
trim pair unchanged. The change was taken back with
Attempt 3, because it misses 40 ps at slow.

Trim step and range across corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 1. The varactor trim moves the threshold in proportion to the input pair's current
over its transconductance, which rises from the slow to the fast corner. The
mean step is 2.41 mV at slow, 2.74 mV at typical and about 3.1 mV at fast, and
the steps grow by about 10 % toward both ends of the code range. So the range at
slow (±74 mV) falls short of the specification's ±90 mV while the largest step
at typical (3.1 mV, at the ends, measured to ±0.45 mV) and at fast exceeds
3 mV. No single unit size meets both. A step that tracks the corner less needs a
trim referred to a voltage, for example a small auxiliary pair driven from a
resistor ladder.

Attempt 2. The varactors were removed (commit 6025ead). A second pair of the same
size on its own clocked tail shares the pair drains, and its gates get a
differential voltage from switched resistors driven by the trim buffers, 2 vdd/491
a code around 5/7 of vdd. Because the two pairs match in size, tail and common mode,
their currents balance at an input of exactly minus the trim voltage. Both pairs are
split into two instances, so that the pair offset stays that of one 14-fin pair. The
slicer bench gives the figures below. The mean step now moves by 9 % from slow to
fast instead of 29 %, most of it with the supply. The change was taken back (commit
e2dde5d), because the largest step stays above 3 mV at every corner and the range
at slow is 87 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typical
     - fast
   * - Largest step
     - 3.07 mV
     - 3.10 mV
     - 3.15 mV
   * - Mean step
     - 2.84 mV
     - 2.94 mV
     - 3.10 mV
   * - Range
     - ±87.0 mV
     - ±90.7 mV
     - ±95.7 mV
   * - Resolve time at 1 mV
     - 47.3 ps
     - 34.9 ps
     - 27.7 ps
   * - Power
     - 0.076 mW
     - 0.085 mW
     - 0.101 mW

Attempt 3. The resistors of Attempt 2 were set for 516 units on each node (2.71 mV
a code at 0.7 V). The bench at fast gave a largest step of 3.10 mV, a mean step of
2.96 mV and ±91.6 mV, so the end steps still pass 3 mV, and the slow range would
fall to about 83 mV. The change was taken back. The end steps are read with a
resolution of 0.45 mV, so the largest step figure cannot tell 3.0 from 3.1 mV. A
divider of the supply leaves ±5 % on the step, while 63 steps of at most 3 mV that
cover ±90 mV leave about 5 % in all. A step set by the bias current would need a
bias port on the slicer.

Demultiplexer
-------------

Output skew between rising and falling bits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With equal pull-up and pull-down fins in the four output latches, a rising
output crossed mid-supply 27 ps after the buffered clk2 edge and a falling one
34 ps after it, so outputs that change in the same word were 7.4 ps apart at
typical and 10.4 ps apart at the slow corner. The pull-down of each output
inverter now has one fin more than its pull-up, which brings the skew to 3.1 ps
at typical, 4.5 ps at slow and 2.3 ps at fast.

SAR monitor DAC
---------------

String source out of headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A plain pmos source from ``pbias`` into the string has only 65 mV across it at
slow (0.6 V top at 0.665 V). It loses about 40 % of its current there. An
amplifier now drives the string source gate until tap 32 equals a replica
resistor of 32 segments fed by a ``pbias`` unit, so the source may work in
triode.

Top voltage across corners
~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 1. The replica unit and the bias diode see different drain voltages at each
corner, and the nmos copy that feeds the bias diode does too. The string
current is therefore 9.4 µA at slow and 10.9 µA at fast instead of 10 µA, so
the top misses 0.6 V at slow and 0.4 V at fast by 7 to 10 %.

Attempt 2. An operating point of the DAC and bias as placed in
``benches/blocks/sar_dac_dc.sp`` (commit 91e65bf) gives tops of 0.505, 0.545
and 0.434 V at typical, slow and fast. There the replica drain sits at 0.30,
0.32 and 0.26 V and the bias diode at 0.26, 0.21 and 0.32 V, because the
17 kohm head resistor follows ``rscale`` the other way from the diode, and no
fixed resistor matches both ends (about 6 kohm at slow and 24 kohm at fast).
The head resistor was therefore replaced by an nmos whose gate is driven by a
pmos pair amplifier (10 uA tail, 2 pF on its output) that holds the replica
drain at ``pbias``. With 2 fins in the nmos and the pair the tops were 0.508,
0.556 and 0.417 V, and with 8 fins 0.512, 0.572 and 0.418 V. At slow the
amplifier's tail runs out of headroom and holds the drain at 0.25 V instead
of 0.21 V, so the string carries 9.5 uA. The top still
misses 0.6 V at slow, so the change was taken back. The rest of the fix is a
bias copy at the reference drain voltage in the bias mirror.

Attempt 3. The head resistor was replaced by a 16-fin ``nmos_slvt`` pass device whose gate is
driven by a ``pmos_slvt`` pair amplifier (a stack of four ``pbias`` units as its tail, about
2.5 µA, and 0.5 pF on its output), so that the replica drain follows ``pbias`` with more
headroom than in Attempt 2. ``scripts/block_corner.py benches/blocks/sar_dac_dc.sp`` on that
working state (from commit f12c065) gave tops of 0.576 V at slow, 0.511 V at typical and 0.417 V
at fast, against 0.543, 0.503 and 0.433 V at f12c065. The amplifier held the replica drain 28 mV
above ``pbias`` at slow and within 8 mV at typical and fast. Slow and fast moved towards the
figure and typical moved away from it. The dither steps at typical grew from 0.243, 0.481 and
0.724 LSB to 0.270, 0.535 and 0.804 LSB (0.280, 0.555 and 0.835 LSB at fast), because the
dither sources are ``pbias`` units with their drains near 0 V that carry about 11 µA, and with
the head resistor tap 64 rose 0.14 mV less than tap 0 when a dither source was switched on. The
settling figures did not change. The change was taken back, because typical and the dither steps
moved the wrong way.

The rest of the error lies in the bias mirror. The nmos unit that feeds the ``pbias`` diode has
its drain at ``pbias`` (0.206, 0.263 and 0.321 V at slow, typical and fast) while the reference
drain sits at 0.225, 0.227 and 0.236 V, so the diode carries 9.76, 10.24 and 10.43 µA. A scratch
deck in which an ideal source held the replica drain exactly at ``pbias`` gave 0.585, 0.513
and 0.419 V, and a unit held at the reference drain voltage carried 10.00 µA at every corner.
Because ``pbias`` lies below the reference drain at slow, no cascode under the ``pbias`` diode
can bring that unit to the reference drain voltage. The fix needs either a ``pbias`` line set by
an amplifier (which also moves the ``fetrim`` and SAR comparator currents) or a string bias line
of its own from ``bias``.

Full-scale step settling
~~~~~~~~~~~~~~~~~~~~~~~~

The string top is a current-source node. A full-scale code step charged the
switch tree from the top taps and the regulation loop took over 2 ns to
restore them. A 5 pF capacitor on the top holds it, and the full-scale step now
settles in about 0.5 ns.

Readings half an LSB low
~~~~~~~~~~~~~~~~~~~~~~~~

The bottom resistor carries the 10 uA of the string and the 10 uA of the
replica, so tap 0 sits at half an LSB and every tap k at k + 1/2 LSB. The
four dithered conversions then sum to floor(4 lpf / LSB) - 5, and ``rx_sar``
adds back only the 3 of the dither, so every reading of the ``sar`` bench is
2 quarter LSB below floor(4 lpf / LSB). This is not fixed here. Either
``rx_sar`` adds 5, or the model reads ``lpf`` against taps at k + 1/2 LSB.

Settling with the comparator on the output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 1. With the comparator's first stage on the string output, the first step of a
reading (code 0 to 64) is 0.34 LSB short of its final value at typical when
the comparator fires, and 0.88 LSB short at slow. The 32 LSB step is about
0.12 LSB short at typical. These trials are decided with more than 12 LSB
between ``lpf`` and the string. At typical, every trial that is decided with
less than 4 LSB is within 0.06 LSB at the firing. This stands, and the
string's switch tree is the place to speed it up.

With the three-stage comparator (commit 91e65bf) the ``sar`` bench gives
0.34 LSB at typical, 0.58 LSB at slow and 0.18 LSB at fast for the first
step, and 0.04, 0.08 and 0.02 LSB for the trials decided within 4 LSB.

Attempt 2. Every switch of the tree was given 2 fins instead of 1.
``benches/blocks/sar_dac_dc.sp`` at slow, with the code 64 output read 1 ns
after the step from code 0, gave 0.48 LSB short against 0.41 LSB with 1 fin,
because the added switch capacitance outweighs the lower resistance. The
change was taken back.

Attempt 3. The string current was doubled to 20 uA with half the segment
resistance (and the replica, bottom resistor and dither currents scaled to
match), which halves the string's impedance at the taps. The same deck at
slow gave 0.16 LSB short, against 1/8 LSB, and about 0.11 LSB is still
missing 1.9 ns after the step, so part of the error recovers through the
string and its top regulation rather than the tree. The change would also
double the string's power, so it was taken back.

SAR comparator
--------------

Slicer cell not reused
~~~~~~~~~~~~~~~~~~~~~~

The plan used the slicer cell at 500 MHz as the SAR comparator. Its nmos pair
needs an input common mode near 0.5 V, while ``lpf`` and the string run from
0 to 0.5 V, so near the bottom of the range the pair is off. Its offset sigma
before trim is about 25 mV, which is six SAR LSB, and the monitor has no trim.
The comparator (``analog/sarcmp.sp``) is therefore its own cell. Two static
pmos stages with resistor loads come first, since a pmos pair works with its
inputs at 0 V and a resistor load adds no threshold mismatch. A pmos-input
StrongARM and a NAND hold latch follow. Each pair device is split into
parallel instances with their own threshold draws (64 a side in the first
stage), so that it averages its mismatch like one large device. The static
stages also keep the latch's kickback off ``lpf`` and the string.

Offset over seeds (sar_offset)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 1. Over 20 fixed seeds at typical, with 15 mV of threshold sigma on every
comparator device, the offset has a mean of +0.40 LSB and a sigma of 1.20 LSB,
and three seeds exceed 2 LSB (worst +2.50 LSB). The preamplifier balances
within about 1 LSB on every seed. The rest comes from the latch, whose own
offset is divided only by the preamplifier gain of about 7 at typical (seed 9
balances at +0.8 LSB and flips at +2.0 LSB). At slow the worst seed was
3.69 LSB. A third gain stage or more parallel instances in the latch would
bring the worst seed under 2 LSB.

Attempt 2. A third static stage, a copy of the second (16 pmos instances a
side, a 20 uA tail and 18 kohm loads), now sits between the second stage and
the latch, so the latch offset is divided by the gain of three stages. The
``sar`` bench (20 seeds, 15 mV on every comparator device, at the level of
``lpf`` at 50 uA) gave a worst seed of 1.85 LSB at slow (mean -0.16 LSB,
sigma 0.99 LSB, commit 91e65bf) and 1.80 LSB at typical (mean -0.06 LSB,
sigma 0.94 LSB), against 2.50 LSB at typical before. At typical two seeds
stopped with gear and ran with trapezoidal integration. At fast the
conversion ran, seeds 1 to 3 gave -0.15, -1.58 and +0.05 LSB, and the staircase of
seed 4 stopped with both methods, so the offset over seeds is still not
measured at fast. The change is kept. It adds 20 uA to the comparator, and
the bench's SAR power is 120 uW at typical, averaged over the samples of the
waveform; averaged over time, as the bench does since commit b4c51e5, it is
107 uW.

At fast the offset misses the limit. This is not fixed. Since the bench finds each offset from
single decisions (Offset by single decisions), every seed is measured at fast as well, and the worst
gives 2.065 LSB against 2 LSB (seed 11, ``sar`` bench at fast, commit 97d2c9a), with seeds 15 and
18 at 1.922 and 1.921 LSB. Typical gives 1.798 LSB and slow 1.852 LSB. The offset in millivolts
hardly moves between corners (seed 11 gives 7.07 mV at typical and 6.98 mV at fast), but the LSB
at fast is 3.379 mV against 3.933 mV at typical. The staircase of seed 11 stops at fast, so the
old bench could not show the miss. More gain ahead of the latch or more parallel instances in the
first stage would bring the worst seed under 2 LSB.

Newton stalls on the split first stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With all 64 instances of each side on one source node, a static input took
about 30 Newton iterations a time point, against 2 to 3 for the other
blocks, and a 2 ns transient ran for minutes. The first stage is now four
pairs of 16 instances a side, each with its own 10 uA tail, and the drains
joined.

Transients stop at the clock edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``pmos_slvt`` pairs the transient stopped with "timestep too small"
at the first clock edge, even with the latch removed and the preamplifier
static. The same circuit with ``pmos_lvt`` pairs runs at about 2 Newton
iterations a time point once the absolute current tolerance is 1 nA instead
of 1 pA, because the gate leakage of the split devices does not converge to
1 pA. The whole comparator then still stopped 22 ps after a falling clock
edge, when the latch resets, until the charge tolerance was tightened from
10 aC to 0.1 aC. Every deck that holds the comparator (the lane and the
``sar`` bench) sets ``abstol=1e-9 chgtol=1e-16``. At the slow corner a
conversion still stopped when the latch fired on a balanced input (0.02 LSB
between ``lpf`` and the string), so the ``sar`` bench integrates by gear as
well. The ``lvt`` pair costs headroom at the top of the range, where its
source rises towards the supply.

Hold latch balanced at the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

During reset both latch outputs are low, so the NAND hold latch has a
balanced operating point with both of its nodes at about 0.31 V, and the
first time steps failed while it resolved. The ``sar`` bench starts the latch
from one side with ``.ic``.

Hold latch set from both sides
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The buffers between the StrongARM and the hold latch were first copied from
the slicer, with a low trip point. In the slicer both latch nodes fall
together before they split, and a low trip point ignores that common dip. In
the pmos StrongARM both nodes rise together from ground, so a low trip point
let that common rise pull both latch inputs low. The hold latch was then set
from both sides at once on a balanced input, and a conversion at the fast
corner stopped there. The buffers now have a strong pullup and a weak
pulldown, so only the node that rises fully sets the latch.

Solver stops on a held balanced code at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the fast corner the conversion at 50 uA, and after the buffer fix the one
at 300 uA, stopped with "timestep too small" at 68.04 ns. That is the firing
after the reading, on the final code that ``rx_sar`` holds, with ``lpf`` and
the string within a fraction of an LSB. The cause inside the comparator was
not found. The ``sar`` bench stops the comparator clock after the last trial,
and the lane holds its SAR code two taps below ``lpf``. A balanced firing can
still stop a fast run during the last trials of a reading. At the fast corner
the offset staircase of seed 1 stopped with gear and with trapezoidal
integration, so the comparator offset over seeds is not measured at fast.

Solver options (review_sar_solver)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 1. The stop was reproduced in the offset staircase of the ``sar``
bench, which holds the comparator alone (seed 1 at typical, ``lpf`` side at
70 mV, commit bda9803). With the bench's options and gear it stopped at
9.049 ns with the time step at 6e-24 s and "trouble with node iref". At the
stop the latch was resolving normally, 40 ps after the clock edge, with its
two outputs at 0.39 and 0.25 V, and no node sat at an undefined level. Every
stop seen fell 12 to 50 ps after a comparator clock edge, and the step
collapsed to 6e-24 s, so Newton fails at every step size. That points at the
current or charge of a device model rather than at a stiff or floating node.
The named node is not the cause: 1 pF on ``iref`` did not move the stop.
Gear at the default tolerances ran to the end, trapezoidal integration at the
default tolerances stopped at 8.02 ns, and gear with only ``abstol`` stopped
at 5.05 ns. A 1 fF capacitor on each latch and buffer node (``decide``,
``drain``, ``set_n``, ``reset_n`` and the hold latch) let seed 1 run with
every option set, and four seeds at fast ran at the default tolerances. With
those capacitors in the three-stage comparator, seed 3 at typical still
stopped at 2.0225 ns with gear and with trapezoidal integration at the
default tolerances, 22 ps after the falling clock edge with the clock buffer
output at 0.54 V. A 10 fF capacitor on the clock buffer input did not move
that stop. The capacitors were taken back and the options stay. The cause is
not found. With the bench's options, no offset staircase of the three-stage
comparator stopped over the 20 seeds at slow, while 14 of the 20 seeds of
the two-stage comparator at typical (commit bda9803) stopped with gear and
then ran with trapezoidal integration.

Attempt 2. The offset staircase of seed 3 at typical (three-stage comparator, commit a20d3d9) was run
again with gear at the default tolerances and one change each: ``rshunt=1e12`` on every node, and
``maxord=2``. Both stopped at 3.0375 ns with the step at 6.25e-24 s and "trouble with node iref", as
the plain gear run did. Trapezoidal integration at the default tolerances ran that seed to the end.
No option was kept.

Attempt 3. The same staircase ran with gear on a private copy of the typical model card with the gate
tunnelling current off (``igcmod = 0``), and on a second copy with gate-induced drain leakage off as
well (``gidlmod = 0``). Both stopped at 2.0225 ns with the step at 6.25e-24 s, so the leakage
currents of the model are not the cause. The copies were not kept, because the kit's cards are
the product's models. The collapse to a step of 6e-24 s within 50 ps of a clock edge points at the
charge of the BSIM-CMG model near the latch's switching point, which the design cannot change, so
the bench keeps its options and falls back from gear to trapezoidal integration.

Attempt 4. The offset staircases are replaced by single decisions (Offset by single decisions).
With the 5 ps step limit those stopped in the same way, about 20 ps after the firing, by gear on
6 of the 20 seeds at typical and by the trapezoidal rule on 13 seeds at fast (5 of them by gear as
well). Every stop collapsed the step to 6.25e-24 s with "trouble with node iref". The seven fast
decisions that stopped ran with step limits of 4, 3, 2 and 1 ps. The decisions therefore run by the
trapezoidal rule with a 4 ps limit, and no decision stopped over the 20 seeds at typical, slow or
fast (``sar`` bench, commits 7b06706 and 97d2c9a). Gear stays as a fallback that prints the stop,
and no run needed it. The conversion deck keeps gear with its 100 ps limit. The cause of the
collapse is still not found.

Attempt 5. With the offset loop of commit c84aafb, ``lpf`` at 50 µA at slow sits at 96.2 mV, and the
conversion fires the comparator 0.14 mV from balance at 28 ns, where its step collapsed to 1.25e-22 s
(sign-off run of commit c2ae6b6, the bench failing at slow). That stop stayed by the trapezoidal rule,
at a 20 ps step ceiling, with ``maxord=2``, ``itl4=200`` and with 1 Tohm shunts; at ``reltol=1e-4``
the conversion ran to the end and read within one quarter LSB. A conversion whose step collapses now
runs once more at that tolerance and says so, and the bench at slow gives its figures again, the
offset 1.851 LSB worst of 20 seeds (``signoff sim signoff/lane.toml sar --corner slow`` at the commit
that adds the retry). The cause of the collapse is still not found.

Logic one clock late in the conversion bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first conversions through ``rx_sar`` in Icarus read 233 where about 78
was due. The ``d_cosim`` model delays its outputs by 1 ns unless told
otherwise, so each code reached the string exactly when the comparator fired
on it. The bench now sets a 50 ps delay. The ADC bridge of the word clock had
two thresholds as well, and a clock that passes through the unknown state
between them gives Icarus two rising edges. Every bridge into the logic now
has one threshold at half the supply.

Conversion bench time
~~~~~~~~~~~~~~~~~~~~~

The ``sar`` bench converted at 5, 50 and 300 uA through ``rx_sar`` at every
corner, and each conversion of one reading (34 word clocks) costs 8 to 11 CPU
minutes, because the string's switch tree and the offset loop hold about
1100 devices and the time step is held at 10 ps or below. At typical the
whole bench took 2317 CPU seconds (commit bda9803). The sign-off run now
converts once, at 50 uA, where ``lpf`` lies inside the string's range, and
starts the reading 1 ns after time zero instead of 3 ns. The conversions at
5 and 300 uA run with ``make sar_sweep``. The 20 offset seeds stay, at about
25 CPU seconds each. The bench now takes 1028 CPU seconds at typical and 1136
at slow (commit 91e65bf, on a loaded machine), about half of the conversion
and half of the seeds, which is still above the 6 minutes a corner that the
sign-off time allows. A 10 ps step limit in the staircase instead of 5 ps
took about 21 instead of 26 CPU seconds a seed at typical, and one seed in
five still stopped with gear, so it was not taken. A 20 ps step limit in the
conversion instead of 10 ps gave the same reading and settling figures at
typical and took 477 CPU seconds, about a tenth less, because most of the
time steps fall within 20 ps of the clock and code edges. It was not taken
either.

At commit f12c065 the bench took 853 CPU seconds at typical (``simulation_cpu_s``), 502 s of
them in the conversion. The conversion spent 9 s on its operating point (749 Newton iterations,
most of them in gmin steps) and 493 s on the transient, with 35 157 iterations over 13 277 time
points (1802 of them rejected) at about 14 ms an iteration, because every iteration loads about
1070 BSIM-CMG devices. The 1 ns before the first word clock held only 121 points, and the run
covers the 34 word clocks that one reading of ``rx_sar`` needs (the start, four conversions of
eight clocks and the done flag), so neither could be cut. 6108 of the 11 475 accepted steps sat
at the 10 ps limit. Note that ngspice lowers the truncation tolerance ``trtol`` from 7 to 1 when
a deck holds XSPICE devices, as this one does for the logic and its bridges, so the steps
between the edges stayed short as well. The conversion deck now sets ``xtrtol=7``, a 100 ps step
limit and ``noopiter gminfactor=1.5``. The table gives runs of the conversion alone at typical,
every one read with the settling and power measurements described below.

.. list-table:: Conversion at 50 µA, typical
   :header-rows: 1

   * - Step limit, trtol
     - CPU s
     - Settling margin, ps
     - Settling error, LSB
     - Near margin, ps
     - Near error, LSB
     - Nominal offset, LSB
   * - 10 ps, 1 (f12c065)
     - 502
     - -318.0
     - 0.338
     - -28.6
     - 0.042
     - -0.045
   * - 100 ps, 1
     - 342
     - -308.2
     - 0.322
     - -28.7
     - 0.034
     - -0.041
   * - 50 ps, 7
     - 201
     - -314.8
     - 0.351
     - -29.2
     - 0.051
     - -0.035
   * - 100 ps, 7
     - 185
     - -313.9
     - 0.342
     - -29.0
     - 0.042
     - -0.032
   * - 200 ps, 7
     - 195
     - -312.2
     - 0.340
     - -29.1
     - 0.033
     - -0.013

Every run read 83 with no error, and the kickback stayed at 0.0067 mV on ``lpf`` and 0.025 LSB
at the comparator input. With 100 ps and ``xtrtol=7`` the conversion at slow stopped at 32.06 ns,
on the firing in the last clock of the second conversion. There the string holds the final code,
0.03 LSB from ``lpf`` at typical, and ``rx_sar`` ignores the decision. The comparator clock now
fires only in the 28 clocks of a reading that decide a bit, and the conversion at slow then ran
to its end.

Two measurements of the bench read the waveform sample by sample, so they moved with the time
step. The settled time of a trial was the last sample outside the 1/8 LSB band, and it is now
interpolated between that sample and the next. The power was the mean of the samples, which
weights the clock edges, where the steps are short and the current is high. It is now the mean
over time. On the waveform of f12c065 the settling margin reads -318.0 ps against -311.7 ps by
the old rule and the power 107.5 µW against 120.2 µW.

Offset seed time
~~~~~~~~~~~~~~~~

Each of the 20 offset seeds of the ``sar`` bench took about 29 s at typical (commit fc2367e), 1 to
2 s for the DC sweep of the preamplifier and the rest for the staircase of eight 0.4 mV steps
around its balance. Every seed flipped between the third and the seventh step. The staircase now
has five steps on the same grid, from 1.5 steps below the balance, and a window whose decisions all
go one way moves four steps that way (sharing one step) up to twice before the steps are widened.
The 20 seeds then took 432 CPU seconds in all against about 575 s, and every seed gave the same
offset to 0.01 LSB and the same 0.10 LSB bracket (comparator_offset of benches/sar.py run on its
own at lpf 81.87 mV, commit 7e55f35). No window had to move. The conversion at 50 uA (538 s) is
unchanged. The whole bench at typical then took 891 CPU seconds against 1074 (``simulation_cpu_s``,
commit 3eb99fd), every seed within 0.01 LSB of the run before, the worst offset 1.795 LSB against
1.796 and the spread 0.944 LSB as before. In both runs seed 3 stopped with gear and ran with
trapezoidal integration, and sign-off voided the ``sar_offset`` row at typical because the bench
printed that stop.

At commit f12c065 a staircase took 14.7 CPU s (2496 time points at its 5 ps limit, seed 1 at
typical) and a DC sweep 2.2 s. Both decks now set ``noopiter gminfactor=1.5``, which brings the
sweep to 1.2 s with the same balance, and the staircase ends 10 ps after its last decision is
read instead of 1 ns later, so it no longer holds the latch reset at 10 ns. That saves about a
tenth of its iterations. Larger step limits were tried on the staircase alone and were not
taken. With trapezoidal integration at 20 ps a staircase took about 6.5 s, 19 of the 20 seeds
at typical ran and two seeds decided one step differently, but in the whole bench at slow seeds 1,
2 and 3 stopped at 20 ps with both methods, where 5 ps stopped no seed. Gear at 10 ps stopped all
five of the seeds tried at typical (3, 4, 6, 8 and 10).

With these changes the bench took 487.2 CPU seconds at typical (``signoff sim signoff/lane.toml
sar``, commit b4c51e5) and 572.6 at slow (the same decks before that commit), against 852.6 at
typical at f12c065. That is still above the 300 s a corner that the sign-off time allows, and the 20
staircases at 5 ps now take most of it. Every seed at typical gave the offset of f12c065. Seeds 3,
10, 14 and 19 stopped with gear and ran with trapezoidal integration, where f12c065 stopped 3, 8 and
10, so sign-off still voids ``sar_offset`` at typical. No run stopped at slow, where the row met
1.854 LSB. At fast the conversion read 78 with an error of +1 quarter LSB and the staircase of seed
4 stopped with both methods, so the bench failed there as before, in 251 CPU s. The conversion of
f12c065 at fast, run alone in 524 CPU s, read 78 with the same error, so that error is not new. Its
worst settling margin reads -129.0 ps by the new rule against -51.5 ps now. Both come from the first
trial, whose string output lingers at the edge of the 1/8 LSB band after the firing: 0.126 LSB at
2.14 ns in the 10 ps run and 0.112 LSB in the new one. The two waveforms agree within 0.02 LSB
there, so the margin at fast is set by that small difference and not by a slower string.

.. list-table:: ``sar`` bench figures
   :header-rows: 1

   * - Figure
     - Typical, f12c065
     - Typical, b4c51e5
     - Slow, b4c51e5 decks
   * - ``sar_lsb_mv``
     - 3.933
     - 3.933
     - 4.24
   * - ``string_base_lsb``
     - 0.4996
     - 0.4996
     - 0.4998
   * - ``sinks_above_range``
     - 0
     - 0
     - 0
   * - ``reading_error_quarter_lsb``
     - 0
     - 0
     - 0
   * - ``nominal_offset_lsb``
     - -0.04504
     - -0.03242
     - 0.09845
   * - ``kickback_lpf_mv``
     - 0.006663
     - 0.006665
     - 0.004535
   * - ``kickback_input_lsb``
     - 0.02528
     - 0.02517
     - 0.01939
   * - ``settling_margin_ps``
     - -311.7
     - -313.9
     - -484.1
   * - ``settling_error_lsb``
     - 0.3379
     - 0.3416
     - 0.5717
   * - ``near_settling_margin_ps``
     - -27.91
     - -29.01
     - -40.62
   * - ``near_settling_error_lsb``
     - 0.04196
     - 0.04151
     - 0.08304
   * - ``power_sar_uw``
     - 120.2
     - 107.2
     - 93.72
   * - ``offset_level_mv``
     - 81.87
     - 81.87
     - 96.97
   * - ``offset_worst_lsb``
     - 1.795
     - 1.795
     - 1.854
   * - ``offset_mean_lsb``
     - -0.06129
     - -0.06134
     - -0.1667
   * - ``offset_sigma_lsb``
     - 0.9437
     - 0.9437
     - 0.9775
   * - ``seeds``
     - 20
     - 20
     - 20
   * - ``simulation_cpu_s``
     - 852.6
     - 487.2
     - 572.6

Offset by single decisions
~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset staircases held most of the ``sar`` bench's time. At commit c5dce4a the bench took
257.8 CPU seconds at typical (user and system of ``signoff sim signoff/lane.toml sar --corner tt``),
and 234.4 s at slow. The conversion at 50 uA, run alone, takes about 79 CPU s at typical, so the
20 seeds took about 180 s. The 20 final staircases at typical held 43 776 time points at their
5 ps limit, and seeds 3, 10, 14 and 19 stopped with gear and ran again with trapezoidal
integration, so sign-off voided the run.

Each seed now runs in one interactive ngspice session (``Session`` of ``rxlane/offset.py``), which
parses the deck and its draws once. The DC sweep finds the preamplifier balance as before. Each
decision is then an operating point with the clock low and the string side at a DC voltage on the
staircase's grid (0.4 mV steps, half a step either side of the balance), followed by a 300 ps
transient with one rising clock edge at 50 ps. The decision is read 200 ps after the firing. In
the last decision of every seed, which lies within a grid step of the threshold, the output had
resolved 40 to 76 ps after the firing at each corner, and an output that has not resolved when it
is read fails the bench. The hold latch starts on the side that the staircase held before its
first 0. The first decision lies half a step below the balance, the next ones double their
distance from it until the decision changes, and the last pair is bisected, so a seed takes 2 to 7
decisions. The bench prints the count and the time points of each seed.

At typical the new method gives every seed the same grid interval as the staircase, within
0.003 LSB. At slow it does for 19 seeds, and seed 18 lies one grid step (0.092 LSB) higher. At fast,
where 9 of the 20 staircases stop with both methods (``comparator_offset`` of commit c5dce4a run on
its own on the decks of the fast run), the 11 seeds that ran agree within 0.009 LSB. The other
figures of the bench did not move.

.. list-table:: Offset at typical, staircase (c5dce4a) and single decisions (7b06706), LSB
   :header-rows: 1

   * - Seed
     - Staircase
     - Single decisions
     - Decisions
     - Time points
   * - 1
     - -0.114
     - -0.113
     - 3
     - 279
   * - 2
     - -1.285
     - -1.284
     - 3
     - 279
   * - 3
     - -0.082
     - -0.081
     - 2
     - 186
   * - 4
     - -0.387
     - -0.386
     - 2
     - 186
   * - 5
     - +0.377
     - +0.378
     - 2
     - 186
   * - 6
     - -0.870
     - -0.869
     - 3
     - 279
   * - 7
     - +0.804
     - +0.805
     - 5
     - 465
   * - 8
     - -1.070
     - -1.069
     - 3
     - 279
   * - 9
     - +0.601
     - +0.602
     - 5
     - 465
   * - 10
     - -0.503
     - -0.503
     - 2
     - 186
   * - 11
     - +1.795
     - +1.798
     - 2
     - 186
   * - 12
     - +0.064
     - +0.065
     - 2
     - 186
   * - 13
     - -0.183
     - -0.182
     - 2
     - 186
   * - 14
     - -0.738
     - -0.738
     - 2
     - 186
   * - 15
     - +1.543
     - +1.544
     - 2
     - 186
   * - 16
     - -1.119
     - -1.118
     - 3
     - 279
   * - 17
     - -0.267
     - -0.266
     - 3
     - 279
   * - 18
     - -1.553
     - -1.552
     - 2
     - 186
   * - 19
     - +1.326
     - +1.326
     - 5
     - 465
   * - 20
     - +0.436
     - +0.437
     - 3
     - 279

The 20 seeds took 5208 time points against 43 776. The whole bench took 108.2 CPU seconds at
typical against 257.8 (commit 7b06706), 113.6 s at slow against 234.4, and 130.0 s at fast (commit
97d2c9a for slow and fast). No run printed a solver stop, so sign-off judges the row at every
corner. It is met at typical and slow and missed at fast (Offset over seeds).

.. list-table:: ``sar`` offset figures by corner
   :header-rows: 1

   * - Figure
     - Typical, c5dce4a
     - Typical, 7b06706
     - Slow, c5dce4a
     - Slow, 97d2c9a
     - Fast, 97d2c9a
   * - ``offset_level_mv``
     - 81.87
     - 81.87
     - 96.97
     - 96.97
     - 65.85
   * - ``offset_worst_lsb``
     - 1.795
     - 1.798
     - 1.854
     - 1.852
     - 2.065
   * - ``offset_mean_lsb``
     - -0.06134
     - -0.06043
     - -0.1667
     - -0.1643
     - -0.07395
   * - ``offset_sigma_lsb``
     - 0.9437
     - 0.9438
     - 0.9775
     - 0.9702
     - 1.128
   * - ``simulation_cpu_s``
     - 255.5
     - 106.6
     - 232.3
     - 111.9
     - 128.2

Bias mirror
-----------

Unit current depends on drain voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An nmos_lvt fin at the bias gate voltage carries 9.0 µA at 0.15 V drain and
10.6 µA at 0.35 V at typical, because drain-induced barrier lowering is
strong below 0.3 V. The reference fin sits at 0.22 V drain through a series
resistor, so the error is split between both ends of the tail range. The pmos
line uses a plain diode, which matches the string replica in the SAR DAC but
gives 7.3 µA at 0.15 V and 9.7 µA at 0.35 V across a unit. A cascoded
reference, with every tail cascoded to match, would remove the spread.

Lane bench
----------

Operating point of the closed offset loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the transistor ``dcoc`` in the lane, the transient's operating point
failed at the typical corner. Dynamic and true gmin stepping, source stepping
and the transient ramp all stopped with a timestep too small, because Newton
has to place the integrator output of a loop with more than 100 dB of DC gain,
and the slicer varactors add nodes that are singular at zero bias. The deck
gives ``.nodeset v(xlane.lpf)=0.07``, close to the value that the loop settles
to at 41.7 uA. With every block as transistors no single solver setting
converged at all three corners (``rshunt=1e12`` failed at typical and slow,
``klu`` failed at fast), so the bench now runs the operating point alone with
each setting of a short list and takes the first that converges into the
transient. Every setting that converged gave the same ``lpf`` to 4 uV. The
nodeset and the shunts of 10 Gohm or more are starting aids and leave the
solved point the loop's own.

Sampling phase after the transistor front end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the transistor TIA, S2D, CTLE and LA in place of their stand-ins the
lane made 30 errors in 128 bits with an eye of 0.90 UI and 368 mV. The chain
is 20 ps faster than the stand-ins, so the 0 degree clock sampled 34 ps after
the eye centre, outside the eye. The data now starts at 0.319 ns, which puts
both slicer clocks within 1 ps of the eye centre. The bench prints
``clk8_from_eye_centre_ps`` and ``clk8b_from_eye_centre_ps`` so that the phase
can be checked after every change of a block.

Stand-in flip-flop parameter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stand-in demux flip-flop wrote its clock edge as ``{2*edge-1}`` inside a
B source. ngspice pastes the value without brackets, so ``1-{2*edge-1}*x``
became ``1-2*1-1*x`` and the track and hold had negative conductance, which
stopped the transient at 1.36 ns. The parameter is now bracketed.

Sink check at the -17 dBm levels
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first check of ``lane_margin`` held the ``dcoc`` sink to 2 % of the
photocurrent, and the typical run stopped at its operating point with
205.98 µA sunk against 201.54 µA. The extra 4.44 µA is the front-end offset at
the trained trim code 1, which the block runs' front-end table gives as
4.47 µA and which the sink carries by design. The bench now compares the sink
with the photocurrent plus the table's offset at the trained code, and the
typical run gives 0.016 % at the operating point (``lane_margin``, typical,
commit 30cbf97).

The first check of the transient held ``lpf`` within 0.1 LSB of its operating
point over the run. At fast ``lpf`` fell by 0.093 LSB (``lane_margin``, fast,
commit 9d013a9), because the first 32 bits of the pattern hold 22 zeros and
kept the LA output about 150 mV low on average for 2 ns, which the loop
integrates. That is the loop following the data and not a wrong start, so the
bench now takes the mean LA output over the compared bits, a whole PRBS7
period, against its mean magnitude, and fails above 10 %. The waveforms of
those runs give -0.63, -1.47 and -0.13 % at typical, slow and fast.

Photocurrent ramp after the last edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The photocurrent of the lane bench is ``pwl()`` in a B source, which
extrapolates its last segment past its last point. The points ended with the
last edge of the pattern at 11.33 ns, so the photocurrent kept rising at the
edge's slope and reached 3.37 mA at the end of the run at 11.57 ns, with the
pad at 0.89 V (``lane_margin``, typical, commit 30cbf97). The compared bits
end at 10.32 ns and their outputs by about 10.8 ns, so only ``lpf_end_v`` read
the ramp. The points now hold the last level to the end of the last bit, and
the same run at commit 9d013a9 ends at 321 µA with the pad at 0.342 V and
gives the same errors, eye and ``lpf`` figures. The specification's drive had
the same ramp, which took the pad to 0.373 V at the end. The ``lane`` bench at
typical prints the same 91 figures to four digits at commits 42919f1 and
804e311, CPU time aside, with 3873 time points in both.

Dice against the matched model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

What failed: the transistor lane of a die (every transistor its own 15 mV threshold draw, at the trims
that the searches find on the die's own copies) is error-free, but its eye at typical is 287.6 to 425.2
mV against 457.2 mV without mismatch and the model's 445.3 mV, so the model overstates dice 9 and 4 by
31.2 and 54.8 % against the 20 % of the model agreement row. Cause: not traced yet. The LA's swing a side
falls to 158 to 216 mV against 233 mV while its supply power stays within 12 % of the matched lane's, and
die 9's two sides swing 170 and 184 mV; the tails, the bias reference and the LA's common-mode error
amplifiers are one instance and one draw each, where the input pairs and loads average 8 to 16 draws.
Fix: not built; the next attempt traces the swing to its devices on a die's LA deck, splits those into
instances that average their draws, and runs the model on a die's own block figures. Run: ``make dice``
on commit 054c4a8 (Datasheet, Dice). Pending as
``die_model_agreement``.

Offset bench
------------

First decision after the cold start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each slicer transient starts from zero node voltages (``uic``), because the latch
operating point does not converge at a balanced input. The first decision after
that start flipped at a different input from every later one. On seed 4 at
typical, slicer A flipped at 1.85 mV on its first decision and at 1.67 mV on its
second and third. The bench now drops the first decision of every transient, and
the trim trials and the bisection read the second.

Integrator operating point slowed by the SAR string
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the SAR string in the integrator deck, every operating point needed gmin
stepping and took about 6 s, so the first version of the bench took 435 s of CPU
for one seed. With the slicer pair in the same deck an operating point took 2.5 s. The integrator deck of each seed now holds the
bias and ``dcoc`` only, and the nominal run reads the string top from a deck of
its own. The two decks of a seed use the same seed, so the integrator's devices
repeat the draws of the slicer deck's first devices. No figure combines the two.

Time step ceiling
~~~~~~~~~~~~~~~~~

The slicer transients ran with a 2 ps step ceiling. Against 1 ps it moved the
thresholds of seed 1 at typical by 0.12 to 0.14 mV and took 40 % less CPU time.
This is below the 10 mV row by two orders and is accepted. They now run with
3 ps (Sign-off run with the flow and the faults, attempt 4). A 4 ps ceiling moved the untrimmed
thresholds of the 20 seeds at typical by at most 0.6 mV and took 36 % less CPU
time, but at fast a slicer transient's time step collapsed.

Integrator trim not monotonic with mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed, and it belongs to the ``dcoc`` block. With 15 mV on every
device the integrator offset does not follow its trim code. Seed 1 at typical
reads +30.2 mV at code 0, +56.2 mV at -1, +30.5 mV at -16 and +10.2 mV at -32
(``benches/offset.py --corner tt --seeds 1 --dcoc-codes=-32,-16,-1,0``). The
likely cause is that every set bit draws its current through a diode load, which
the fold copies with 1:8 mirrors of two single-fin devices. Their ratio errors
turn the trim current into an offset that changes from seed to seed. At code -1
the loads carry 4.4 and 5.2 µA of trim current beside about 5 µA of pair
current, and the offset steps by 26 mV from code 0. The binary search of the
logic then stops far from zero. Seeds 14 and 17 start within 2.3 mV of zero and
end at code -1 with -3.6 and -3.5 mV at typical, because that one step is about
4.5 mV. A trim that draws its current from one side only
(sign and magnitude, decoded inside the block from the two's complement code),
or one that is injected after the fold, would keep the code monotonic.

The trim range is also short of the spread. Over the 20 seeds the integrator
offset before trim reaches 51.3, 52.9 and 51.8 mV at typical, slow and fast,
with a sigma of 22.2 to 23.0 mV, while the nominal trim spans -29.5 to +32.6 mV at
typical. After the search, seed 9 keeps +32.2, +31.9 and +30.1 mV at code -32
and seed 5 keeps up to 19.4 mV at code 31. A range of about ±90 mV (four sigma
of the offset) in monotonic steps of about 3 mV would hold every seed.

Bench time
~~~~~~~~~~

The sign-off run at commit 9def115 took 493 s at typical, 464 s at slow and
518 s at fast, about 18 s a seed in 25 slicer transients and 6 s in the
integrator's six operating points and four sweeps. Two changes cut the work
without touching the seeds, the sigma or any trimmed figure. The untrimmed
slicer thresholds, which feed only the reported spread, now bisect to 0.4 mV
instead of 0.1 mV, which saves two transients a seed. The trimmed integrator
threshold is swept over ±16 mV first, and over the full ±128 mV only where the
drift does not reverse within that window, which cuts its coarse sweep from 65
points to 9. ``signoff sim signoff/lane.toml offset --corner tt`` in the
working state after commit a9f371a ran 483 slicer transients instead of 523
and 3200 sweep points instead of 4320, and printed the same figures within
0.14 mV (65.78 against 65.92 mV before trim, 2.85 mV after trim, the same
integrator figures and codes). It reported 663 s of CPU, because the machine
ran at a load average of 11 to 15 on its 8 cores, so the CPU figure of this
run cannot be set against the 493 s of the sign-off run. By the count of
transients and points the bench does about 12 % less work, short of the
400 s a corner that the sign-off time needs.

Logic
-----

Stop code spread at quarter-LSB resolution
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each search reading is the sum of four conversions dithered by a quarter LSB, so it
resolves the ``lpf`` voltage to a quarter LSB and no finer. The second difference
``x(c) - 2x(c-2) + x(c-4)`` then carries up to two quarter LSB of quantization error
(about 0.7 rms), besides the ``lpf`` noise. With the typical ``dcoc`` transfer the second
difference at -20 dBm is 7.1 quarter LSB at code 249 and 9.5 at code 250, so the limit of 8
has about one quarter LSB of margin on either side. A Python replica of the search, run over
300 noise draws of 0.05 LSB rms, stops at code 250 in 92 % of the draws, at 249 in 5 % and at
251 in 3 %. Code 250 is the only stop code within two codes of M_opt for both 1.0 and 2.0 µA of
front-end noise, so the single limit serves that whole range in about nine draws out of ten.

The first logic bench runs used the linear stand-in transfer (0.15 V and 1.5 mV/µA). There
the search started at code 250 stopped at 251, one code past the model's first code at the
limit, and the -22 dBm search stopped at the even code 252. Both came from the same
quantization error.

The logic was not changed, because the reading and the two-code difference are fixed by the
architecture. A steeper ``lpf`` slope or a difference over readings four codes apart would
widen the margin in proportion.

The ``dcoc`` transfer from the plain stacked mirrors has a slope of 0.34 to 0.42 LSB/µA. On it
the second difference at -20 dBm is still 7.1 quarter LSB at code 249 and 9.5 at code 250, so
the limit stays at 8, the whole value with the widest margins (0.9 below and 1.5 above). The
same replica over 300 draws from the default start code stops at 250 in 85 % of the draws, at
249 in 13 % and at 248 in 2 %. From start code 250 it stops at 251 in 2 of the 300 draws. The
margin of 1.5 quarter LSB at code 250 is below the 2 quarter LSB that quantization can take
from a difference, so no whole limit guarantees that the search never passes the model's
first code at the limit.

Ceiling missed by the offset of the dithered sum
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The four conversions are dithered upward by 0 to 3/4 LSB, so their sum is floor(4 ``lpf``)
minus 3 quarter LSB. At -12 dBm code 240 has an ``lpf`` of 482 quarter LSB, which read as 478
against the ceiling of 480, and the search stopped at 240 on its second difference
instead of stepping down. ``rx_sar`` now adds the 3 back, so every reading is floor(4 ``lpf``)
in quarter LSB and the ceiling compares with ``lpf`` itself. At -10 dBm the first code at
the ceiling is the odd code 229. Where the search was still in two-code steps it read 228 and
then 230, and the step down from 230 stopped at 229 itself (one draw in five of the replica). A ceiling reading in two-code steps now leaves them as half the limit
does, so the step down comes from the one-code climb, and a first reading at the ceiling
restarts eight codes lower as the limit does.

Unsettled first reading after the start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

During training the bias code is 0, so the first code of the search follows a jump of the
whole range. After one step wait of 3 µs the reading at code 246 was 2 quarter LSB low. The
climb from start code 250 reuses that reading in the difference at 250, which then read 7
against the limit of 8, and the search stopped at 251, one code past the model's first code at
the limit. The first code now settles for four step waits, which adds 9 µs to a search.

Input noise raised by the dcoc sink
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The limit of 8 assumed about 1.2 µA of front-end input noise. The noise deck holds the
``dcoc`` sink as a capacitor, so the sink's own noise was missing. ``benches/blocks/dcoc_sink_noise.sp``
integrates the sink current noise from 10 MHz, above the loop, to 16 GHz. It gives 3.71 µA at
103 µA of sink current at typical, 5.14 µA at 253 µA, and 4.33 µA and 6.11 µA at 253 µA at slow and
fast. The plain mirrors copy the noise of the branch load, the copy and the diode into the sink
eight times over, and no node of the mirror is filtered below 16 GHz. This is an estimate until the
model's own figure exists. Added in quadrature to the noise deck's TIA and S2D figure, and solved
together with the sink current at M_opt, the input noise at -20 dBm is 5.37 µA at typical
(262 µA), 4.56 µA at slow (235 µA) and 6.58 µA at fast (300 µA). M_opt then
falls on codes 255.37, 254.98 and 255.79, at the top of the code range. The limit now follows that
estimate (next entry). A low-pass on the sink mirror's gate, well above the loop's crossover, should
remove the copied noise and leave the sink device's own. That has not been run. If it is done, the
limit must be set again.

Search margin at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The corner parameters in ``tests/cases`` carry the ``dcoc`` transfer, the SAR LSB and the input
noise of each corner. With the front-end trim set as training sets it, the noiseless second
difference at -20 dBm, in quarter LSB, is as below. The window is the range of limits whose first
code at the limit lies within two codes of M_opt.

======== ========== =========== =========== =========== =========== ================
Corner   M_opt code code 252    code 253    code 254    code 255    Window
======== ========== =========== =========== =========== =========== ================
typical  255.37     18.1        26.8        42.1        72.1        26.8 to 72.1
slow     254.98     20.1        29.9        47.3        82.1        20.1 to 82.1
fast     255.79     16.6        24.5        38.5        65.8        24.5 to 65.8
======== ========== =========== =========== =========== =========== ================

The limit is now 40, which leaves 13.2 quarter LSB to the code below the window at typical and
25.8 to code 255 at fast, far above the 2 quarter LSB of quantization. The training harness, run
for seeds 1 to 20 at each corner, stopped at 254 on all 20 seeds at typical and at slow, and at 255
on 19 seeds and 254 on one at fast, with searches of 221 to 224 µs. Every stop is within two codes
of M_opt.

Two other limits were worked out from the same tables. The limit of 8, set for 1.2 µA, puts the
first code at the limit at 250 at every corner, four to six codes below M_opt once the sink's noise
is counted. With the TIA and S2D noise alone (1.44 to 1.54 µA), the windows are 5.5 to 18.1, 6.0 to
20.1 and 5.0 to 16.6, and a limit of 10 would keep 4.0 and 6.6 quarter LSB of margin. That is the
limit to return to if the sink's noise is filtered.

Stop below M_opt at -17 dBm
~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed, and ``case02_minus17dbm`` of the ``logic`` bench stays in as a miss. At -17 dBm
and typical, with the input noise of -20 dBm, M_opt falls on code 254.50. The reading reaches the
``lpf`` ceiling of 480 at code 253 (497), before the second difference at 252 (38.0) reaches the
limit, so the search steps down and stops at 252. The high M_opt comes from the sink's noise
(previous entries). The sink current there is about 300 µA, so the ``dcoc`` slope window
(300 µA inside 120 LSB) also bounds it.

PRBS generator running through training
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The PRBS generator and checker ran on every word cycle from reset, whether the PRBS was in use or
not. They toggled 32 bits a cycle through training and took about two thirds of the logic's
simulation time. 250 µs of the logic alone took 12.8 s in Icarus, so twenty trainings would take
about five CPU minutes. ``CONTROL`` bit 2 now enables them, and they hold their state while it is clear. Its
reset is 0, so you must set it before you read ``PRBS_ERRORS``. The same 250 µs now take 4.0 s.

Worst balance seed not yet run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``case13_balance_worst_seed`` reads ``tests/cases/balance_worst_seed_tt.csv``, the ``lpf`` of the
worst mismatch seed of the ``balance`` bench against photocurrent (columns ``photocurrent_ua`` and
``lpf_v``) with the front-end trim at 0. That file does not exist yet, so the case fails as missing.

Restarted search on a clamped lpf
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The front-end trim was first made at the search's first code, the start code
minus 4. A search started at code 252 at -20 dBm then trimmed at code 248,
where the photocurrent is about 80 µA, and the trim took about 70 µA off the
sink to bring the reading to its target. The start code already reached the
limit, so the search restarted eight codes lower, where the sink asked for
less than nothing and clamped at zero. The clamped readings inflated the second
difference, and the search stopped at 248, more than two codes from M_opt
(logic bench, case 8). The trim is now made at bias code 0, the smallest
photocurrent that any search reaches, so every later reading lies above the
trimmed level. The same case now stops within two codes of M_opt.

Search limit after the sink filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the unfiltered sink the input noise was 4.6 to 6.6 µA, M_opt sat at codes
255.0 to 255.8 at -20 dBm and the limit was raised to 40. The sink gate filter
brought the model bench's input noise to 1.70 to 1.76 µA and M_opt to codes
251.5 to 251.7 at every corner, where a search at limit 40 stopped at 255 and
missed by three codes. The limit is now 15, between the noiseless second
differences at codes 251 and 252 of all three corners.

Search margin at limit 15
~~~~~~~~~~~~~~~~~~~~~~~~~

The limit of 15 (previous entry) counts as attempt 1. With the corner parameters of the
``model`` bench at commit 068e668 (front-end trim as training set it), the noiseless second
difference at -20 dBm, in quarter LSB, is as below. The search stops at the first code at the
limit, so the margin is the distance from 15 to codes 251 and 252. Quantization alone can move a
difference by up to 2 quarter LSB, and the reading noise (``sar.noise_v`` of 1.1, 1.9 and
1.1 mV, about 0.28, 0.46 and 0.32 LSB a conversion) adds to it.

======== ======== ======== ======== ======== ===============
Corner   code 250 code 251 code 252 code 253 Margin
======== ======== ======== ======== ======== ===============
typical  9.2      12.4     17.2     25.0     2.6 and 2.2
slow     10.3     13.8     19.3     27.9     1.2 and 4.3
fast     8.7      11.7     16.2     23.5     3.3 and 1.2
======== ======== ======== ======== ======== ===============

With one reading a code, the ``model`` bench at commit 068e668 stopped the 20 seeds at 252 on
17 seeds at typical (253 on two, 251 on one), at 252 on 13 seeds at slow (251 on six, 250 on
one, and one search of 316 µs against 215 to 298 µs for the others), and at 252 on 14 seeds at
fast (253 on four, 251 on two).

Attempt 2. ``rx_bias_search`` read each code twice and compared the sum of the two readings
with twice the limit and the ceiling (commit b264500). The noiseless margins stay the same in
proportion, because the dither repeats, but the noise of a difference falls by √2. The
``model`` bench at typical stopped 18 seeds at 252 (253 and 251 once each), with searches of up
to 228.8 µs. The training harness of that bench (``tb/logic/training.py``, seeds 1 to 20) on the
slow and fast corner parameters of commit 068e668 stopped all seeds within one code of M_opt
(252 on 16 and 251 on 4 at slow, 252 on 14 and 253 on 6 at fast), with searches of up to
228.8 µs. The change was replaced by attempt 3.

Attempt 3. ``rx_bias_search`` reads each code four times and compares the sum with four times
the limit and the ceiling (commit a8af01e). The register values and their resets are unchanged.
The ``model`` bench at that commit stopped the 20 seeds at 252 on 18 seeds and 251 on two at
typical, 252 on 15 and 251 on five at slow, and 252 on all 20 at fast, so every seed is within
one code of M_opt, with searches of 231.8 to 238.3 µs. The worst seed's code moved from 253 to
252 at typical and fast, where the model's sensitivity is -21.84 and -21.94 dBm against -22.18
and -22.28 dBm before, and from 250 to 251 at slow (-21.73 against -21.43 dBm). At typical the
model's sensitivity still improves up to code 255 (-22.69 dBm), because M_opt is solved with the
``noise`` deck's 1.7 µA while the error rate uses the whole chain's 5.0 µA. The change was kept. The noiseless margins
of the table are unchanged and still below the 2 quarter LSB of quantization at slow and fast,
because the dither repeats in every reading, so only the noise part of the spread is narrowed.
A difference over readings four codes apart, or a finer dither, would widen the noiseless
margin itself.

CTLE margins saturated at the searched bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first CTLE step compared the four codes at the searched bias. There the eye after the
limiting amplifier is about 710 mV high at -20 dBm in the model, against a slicer trim range of
-88 to +86 mV, so no trim reached an error at any code. In the model bench run at typical
(first version of ``rx_ctle``, stopped after 16 of its seeds) every seed measured 64 trim codes
at all four codes, and the step kept the written code, 01, on the tie. The step now lowers the
bias in 8-code steps from the searched code, one step wait each, for as long as the written code
stays clear 16 trims above and below its trained trim, and compares the codes at the first bias
where it does not. That is the smallest signal with an eye inside the trim range, near the
sensitivity, and the bias returns to the searched code when the step ends.

Checker lock lost over the bias wait
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the trial trim moved to its scout value before the bias wait, the first count after each
wait failed, and the step compared the codes at the searched bias again (64 at every code, one
training at typical on the logic model). The checker had dropped its lock while the model's
data stood still during the wait, and it cannot lock again at a trim where slicer A makes errors.
The step now holds the trained trim through the wait and 24 words after it, so that the checker
locks on clean data before the trim moves.

Bias at code 0 for one cycle at the CTLE step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``rx_ctle`` loaded the held bias code only on its start, in the same cycle in which the
training state handed the bias output to it, so ``bias_code`` read 0 for one cycle when the step
began. The logic bench's ceiling case saw the bias codes 241, 0, 241 and failed its step-down
check. The step's own first wait hid the glitch from its counts. The step now follows the held
code whenever it is idle, and the case passes again.

CTLE code within the margin noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed. Each trial is one count of 32 words, so an edge of the error-free run moves
by a few trim codes from one draw to the next. At the bias where the step compares, the model's
margins of codes 10 and 11 lie within about 4 trim codes of each other. Over the 20 seeds of the
model bench, code 11 was chosen by 13 seeds at slow and 14 at fast, and at typical code 10 by 8
seeds, 11 by 7 and 01 by 5. Code 00 loses 5 to 21 trim codes of mean margin against the others
and was never the choice.
The model bench reports the code most seeds chose and the mean margin of each code. Counting
more words would narrow the spread at the cost of simulation time.

Error-free runs too noisy to rank the codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the corner parameters of the 490 ohm TIA the logic bench's two CTLE cases failed (logic bench,
commit 00ebbb2). At typical the step counted error-free runs of 0, 37, 30 and 33 trim codes at
the four codes where the model expects 19, 31, 36 and 40, and kept 01. A trace of each trial
against the model's expected errors (case 15 at commit f12c065 with a print of each trial added, not committed)
showed why. Where the step compares, the slicer sees 135 mV of eye and up to 41 mV rms of noise
against a trim step of 5.5 mV, so a count of 512 bits expects between 0.1 and 1 error over
about 20 trim codes at every code. Each trial of the binary search is then close to a coin
toss, and an edge lands anywhere in that band; code 00 scored 0 because its first count at the
trained trim, which expects 0.18 errors, saw one.

The step now counts errors rather than searching for an edge. After the bias scout it counts
slicer A's errors over 512 words at 16 trims above and 16 below the trained trim for each code,
with the checker relocked at the trained trim before each count, and keeps the code with the
fewest errors (CTLE_ERRORS). The written code after the scout expects ten or more errors there,
and a count is close to a Poisson count, so codes whose expectations differ by more than twice
the root of their sum are told apart. On the same parameters the step counted 96, 20, 30 and 10
errors at typical against the model's 84.0, 25.1, 15.7 and 10.9, and 255, 108, 53 and 44 at fast
against 255.0, 110.6, 60.8 and 41.2, and both cases pass (logic bench, commit a1bf676). The step takes about 12 000 more data
cycles, 4.5 s more CPU a training seed in the harness.

Trained code against timing margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed. The trim margin follows the eye height, which rises with the boost, while the
eye width falls with it. At the trained codes (10 at typical, 11 at slow and fast) the model
bench gives -22.28, -21.80 and -22.50 dBm of sensitivity and 0.609, 0.438 and 0.672 UI of timing
margin at -17 dBm. At code 01 the same corner parameters and searched codes give -22.19, -21.76
and -22.29 dBm and 0.656, 0.531 and 0.703 UI (``model.corner.figures``). Training so gains up to
0.2 dB of sensitivity and gives up to 0.09 UI of timing margin, which still clears the 0.25 UI
row. The transistor lane at slow (``lane`` bench, run at the code 11 that training found on the
model) has no bit errors in 128 bits, a 0.724 UI eye 272.3 mV high (279.2 mV with twice the wire
load), against 0.864 UI and 284.2 mV (288.2 mV) in the earlier run at code 01, so at slow the
trained code narrows the eye and lowers it too. A step that weighs the width needs a sampling
phase that training can move, which the lane does not have.

Reading wrapped above the string's top tap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``rx_sar`` summed four 7-bit codes and added 5 in 9 bits, so four conversions at code 127 read 513,
which wrapped to 1. Logic case 20 (``case20_sar_top``, fast corner parameters, where the transfer is
steepest near the top tap) failed on the RTL of commit 163421b at -13.2 dBm: the climb read 477, then 1 at code
247, the second difference jumped past the limit and the search waited at code 249 with 427 µA to
sink, past the sink's 400 µA, with no flag (-12.8 dBm: 422 µA at code 248). The fix saturates the
reading at 511 whenever a conversion decides the top code, so the ceiling stops the climb, and STATUS
bit 15 tells that the ceiling stopped the search. The lane model's zeroed integrator now rails at the
top of the ``lpf`` table instead of at 127.9 LSB, which had hidden the wrap from the ``dcoc`` trim. After
the fix the case waits at codes 246 and 245 with 326 and 329 µA and the flag set.

Zeroed integrator trimmed from its low rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After reset, a front end whose offset is more negative than the code-0 photocurrent holds the loop at
its low rail, with the sink and ``lpf`` at zero. The lane model had started every zeroed step at 64 LSB
and so never showed it. ``benches/blocks/dcoc_lift.sp`` puts the block on that rail (integrator at
0.05 to 0.09 V) and asserts ``zero`` with trim code 10: ``lpf`` reaches one LSB after 34, 17 and 26 µs at
typical, slow and fast, so the integrator needs 311, 184 and 267 mV µs of net offset before ``lpf`` lifts
off zero. A trial lasts about 1.1 µs, so every reading of every trial read zero, no trial read a rising
drift and the trim climbed to +31. The lane model now starts the zeroed integrator where the loop left
it, down to that depth below the ``lpf`` onset. Logic case 21 (``case21_reset_start``) on the RTL of commit
163421b, worst balance seed at typical (integrator offset -20.94 mV), ended at TRIM_DCOC +31 against 21,
with +11.0 mV left at the integrator and training locked with no flag.

The ``dcoc`` trim now drives ``lpf`` to between 56 and 72 LSB at an end code of the trim before each trial,
reading it back to back, and starts the trial from there. The time-out of the step is 200 µs, so an offset
that the end code cannot overcome ends in the ``dcoc`` flag. The case then ends at 21 (0.00 mV left) on the
worst seed and at 0 (-0.44 mV) on the nominal integrator.

Search limit fixed for one noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

LIMIT 15 was set for the front end's noise at the corners, so a lane with other noise stops at the same
code while M_opt moves as i_n^(2/3). At M_opt the second difference follows the noise, about as i_n^1.6
because the two-code stencil reaches back to codes of lower gain (``model.lpf.search_limit``). Logic case
22 (``case22_limit_rule``) sets LIMIT by that rule for 1.0 and 2.5 µA at -20 dBm and typical (6 and 26)
and stops at codes 249 and 254 against M_opt codes 248.4 and 253.1. The datasheet gives the rule and the
value at each corner.

CTLE step counted with the checker unlocked
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the PRBS checker off, as at reset, or set to PRBS31 on PRBS7 data, the checker never
locked, every count of the CTLE step saturated at 255 and the tie kept the written code.
Training ended LOCKED with no flag (``case17_ctle_checker_off`` and
``case18_ctle_foreign_pattern`` of the logic bench at commit 325d450). ``rx_ctle`` now counts
errors only while the checker is locked, and a word without lock saturates its count. A step
whose checker has not locked by the end of its first count ends there, after about 1 600 word
cycles instead of about 6 000. When every code stands at 255 the step keeps the written code and
training ends LOCKED with ``ctle_unmeasured`` (STATUS bit 14) set. Both cases pass at commit
170385c.

Forced mode left while locked
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Leaving forced mode after a training in forced mode set the bias to the search's code, 0 after
reset, while STATUS still read locked (``case19_forced_mode_exit`` at commit 7fbc73f). Forced
mode entered during a search left the search stepping its own code on the constant ``lpf`` of
the forced code. At -20 dBm it climbed past code 255 and training ended HALTED with
``no_limit`` set (a run outside the bench, not kept). Leaving forced mode during the CTLE step
or after lock now starts the search again from START_CODE, with locked clear until the search
waits, and the CTLE step follows unless CONTROL bit 3 is set. The bias stays at the forced code
until the search has taken its first code. Entering forced mode stops the search, and during
the search or the CTLE step it runs the CTLE step at the forced code. The case passes at commit
e8e0407.

Word toggle caught on the falling 2 GHz edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first routed layout of the logic the transfer of ``rx_deser``'s word toggle from ``clk_word`` to the
falling ``clk_des`` edge had 250 ps, and the skew between the two clock trees (165 against 88 ps of latency)
left -1.3 ps of setup slack at the slow corner (``flow`` bench). The toggle is now sampled on the rising
``clk_des`` edge and compared with its falling-edge copy, so the held word still loads on the third falling
edge after ``clk_word`` rises, and the worst setup path is the half-cycle path inside ``clk_des`` at +21 ps.
The logic bench tops started ``clk_des`` low, so ``clk_word`` rose on a falling ``clk_des`` edge although
their comment said common rising edges. With the new capture and the old phase, logic case 11 counted 18
errors in place of 1. Both tops now start ``clk_des`` high.

CTLE count wrapped by an unlocked word
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``rx_ctle`` added a code's lower count to its upper count in 16 bits. A word without the checker's lock
sets a count to 0xFFE0, so 40 errors and one unlocked word summed to 8. Logic case 23
(``case23_ctle_unlocked_word``) sends code 00 40 slicer A errors in its upper count and one word with every
bit wrong in its lower count, and 20 errors to each other code. On the RTL of commit dd97dd6 the step counted
8, 20, 20 and 20 errors, chose code 00 and ended locked with STATUS bit 14 clear. The two counts are now
summed in 17 bits, so a code that lost lock or counted more than 255 errors stands at 255. The case then
counts 255, 20, 20 and 20 and keeps the written code 01 (logic bench, commit cc22dbe).

Training restarted during a trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``rx_trim`` took a start only when idle, so a training restarted by CONTROL bit 8 during a trim left the old
plan running. It decided its next bits on the inputs of the ``dcoc`` step and finished there, and training
loaded its code into TRIM_DCOC with no flag. A restart during the search left the search stepping the bias
and starting SAR conversions through the trims. Logic case 24 (``case24_restart_during_trims``) restarts a
lane without SAR or slicer noise, so that every decision repeats, during the slicer 0 trim, the front-end
trim and the search, and compares the trims with those of an uninterrupted training (``dcoc`` -7, front end
3, slicers 0 and 0). On the RTL of commit dd97dd6, TRIM_DCOC read 8 after the slicer restart and 0 after the
front-end restart, and after the search restart the bias stepped through codes 139, 141 and 142 in the
``dcoc`` trim. ``rx_trim`` now takes a start in any state and ahead of an abort, and training ignores a done
from the plan that a start replaced. A start of training also stops the search and the CTLE step. Every
restart then ends with the uninterrupted trims, the bias moves only to code 0 and back for the front-end
trim, and the search after the last restart locks at code 252 (logic bench, commit cc22dbe).

Search flags kept over a new training
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The search's no-limit, time-out and ceiling flags cleared only when a search started, so a training without
a search reported the failure of an earlier one. Logic case 25 (``case25_flags_of_last_training``) lets a
search time out (TIMEOUT_SEARCH 50 000) and then trains in forced mode with CONTROL bit 3 set. On the RTL of
commit dd97dd6 the second training ended locked with STATUS bit 5 still set. A start of training now clears
the search's flags with those of the other steps, and the case reads no flag after the second training
(logic bench, commit cc22dbe).

Search below code 0 from a base of 4
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From a search base of 4 (START_CODE of 4 or less, or restarts lower down to 4), a first reading under the
ceiling and a second at it left the two-code steps three codes down, at code -1, which the bias output
shows as 255. Logic case 26 (``case26_ceiling_at_second_reading``) starts at code 4 on a stand-in ``lpf``
3 LSB under the ceiling below code 2 and 3 LSB above it from code 2. On the RTL of commit dd97dd6 the
search set codes 2 and 255 and waited at bias code 255 with STATUS bit 15 set, and training ended locked.
The search now waits at its first code, which read under the ceiling, when the ceiling comes at the second,
and every step down stops at code 0. The case then waits at code 0 with the flag (logic bench, commit
cc22dbe).


Search limit for the noise at the slicer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the limit set for the noise at the slicer the rule gives 46 to 55 at -20 dBm. A reset value
of 45 failed logic case 4: at -22 dBm the second difference at code 255 is about 39, so the search
reached the top of the range, parked with the no-limit flag and never locked (logic bench at commit
d349a13 before the change). The reset value is 30, which stops at code 254 at -20 dBm and passes
every case (Datasheet, Search limit). At 30 the noiseless second difference keeps 2.3 to 6.3 quarter
LSB below the limit at code 253 and 6.1 to 12.1 above it at code 254 over the corners, against up
to 2 of quantisation.

Logic cases judged against the front end's M_opt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the limit of 30, case 19 stopped at 255 and missed the front end's M_opt code 250.64 by 4.36.
Cases 1 to 3 and 19 now judge the stop against the M_opt of the noise at the slicer at the trained
CTLE code. Case 16 needs a forced bias where the default code 01 counts clearly more errors, which
at typical with each code's own noise no longer holds (31.8 expected errors at 01, the fewest);
it now runs on the slow corner's parameters at -22 dBm and bias code 226, where the model expects
238.6 at 01 against 193.6 at 11. The logic bench passed its 26 cases at commit d349a13.

Model
-----

Bench resistor noise in the input noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first noise run of the model's block runs gave 9.2 µA at the TIA input at typical. The
photodiode pole was a 1 ohm resistor driving a unit transconductance, and the resistor's own
thermal noise reached the pad as 130 pA/√Hz. The pole resistor and the bench's sink loop
resistors are now written with ``noisy=0``, because they stand for the photodiode and the bench,
not for devices of the lane.

Sink noise with the dcoc in place
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the ``dcoc`` sink in place at its operating current, the input noise of the ``noise``
deck's method is 3.8 µA at typical, 3.2 µA at slow and 4.4 µA at fast (``model`` bench), against
1.4 to 1.5 µA with the sink held as 15 fF. Most of it is the sink mirror, whose 1:8 ratio
multiplies the noise current of its diode. M_opt at -20 dBm then moves to 47 to 57, at codes
254 to 255, at the top of the code range. This is a finding for the ``dcoc`` block and is not
fixed in the model. The M_opt that the search is held to uses this noise.

Noise at the slicer boosted above Nyquist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench splits the noise at the LA output by block at each CTLE code (``noise_by_code``, printed
at the trained code as ``noise_<block>_mv`` and ``noise_<block>_pct``). At slow and commit 607bd97 the
trained code 11 gives 33.9 mV rms at the LA output, 3.88 µA over the midband gain. The TIA gives 65 % of
the power (its feedback resistor 19 % and the inverter 46 %), the S2D 20 %, the ``dcoc`` sink 7.5 %, the
CTLE 5.4 % and the LA 1.4 %. Of the whole, 79 % is the front end's noise lifted by the CTLE above what it
would give at the midband gain, so the chain input noise that the error rate uses (3.64 µA at code 01) is
well above the front end's own 1.54 µA.

Attempt 1. A 4 fF capacitor across the LA's first stage outputs put a pole near 12 GHz. At commit 04c9ab7
the model bench at slow gave 3.03 µA of chain input noise (3.64 µA before) and 28.6 mV at the slicer (33.9
mV), but the sensitivity fell from -22.24 to -21.68 dBm, the eye from 326 to 287 mV and the timing margin
from 0.438 to 0.391 UI. With the old chain noise put back into the corner parameters of that run, the
sensitivity is -21.36 dBm, so the pole cost about 0.9 dB through the pulse and gave back about 0.3 dB of
noise. The pole takes the CTLE's lift near 8 GHz with the noise above it, and at slow the sensitivity
depends on the pulse as much as on the noise. It was taken back.

Attempt 2. The TIA inverter went from 16 to 17 fins a device and the feedback resistor from 490 to 530
ohm, which lowers the inverter's channel noise and the resistor's current noise at the pad. ``tia_ac``
gives 567 ohm and 8.9 GHz at slow (519 ohm and 9.0 GHz before), 484 ohm and 13.7 GHz at typical and 390
ohm and 19.4 GHz at fast, no peaking, and 1.87 mW for the TIA and replica at fast against 1.9 mW (1.76 mW
before). The chain gains about 8 %, so the noise at the slicer in volts rises while the input noise
falls. The runs below are at commit 47fb1da, against 607bd97 for the model and the ``noise`` bench
and the sign-off run of 74793bd for the lane. The change was kept.

.. list-table:: Attempt 2, before and after
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Sensitivity (``model``)
     - -22.37 to -22.51 dBm
     - -22.24 to -22.34 dBm
     - -22.79 to -22.92 dBm
   * - Chain input noise, ``chain_input_noise_ua`` (``model``)
     - 4.44 to 4.19 µA
     - 3.64 to 3.41 µA
     - 4.32 to 4.07 µA
   * - Noise at the slicer at the trained code 11 (``model``)
     - 55.7 to 57.4 mV, 4.99 to 4.72 µA
     - 33.9 to 34.8 mV, 3.88 to 3.65 µA
     - 49.7 to 51.2 mV, 5.25 to 4.96 µA
   * - Model eye height
     - 441.6 to 469.1 mV
     - 326.0 to 346.6 mV
     - 413.9 to 443.5 mV
   * - Timing margin (``model``)
     - 0.563 to 0.547 UI
     - 0.438 to 0.422 UI
     - 0.672 to 0.656 UI
   * - Input noise (``noise``, at most 3.5 µA)
     - 1.27 to 1.19 µA
     - 1.33 to 1.25 µA
     - 1.29 to 1.21 µA
   * - Lane eye width and height
     - 0.772 to 0.768 UI, 426.4 to 452.7 mV
     - 0.712 to 0.712 UI, 317.5 to 339.3 mV
     - 0.856 to 0.856 UI, 407.7 to 435.8 mV
   * - Lane bit errors
     - 0 of 128
     - 0 of 128
     - 0 of 128
   * - Lane energy
     - 0.246 to 0.250 pJ/b
     - 0.200 to 0.204 pJ/b
     - 0.314 to 0.321 pJ/b

With every wire load doubled, the lane at slow gives 0.708 UI and 342.4 mV (0.712 UI and 321.1 mV
before). The model agreement is 3.6, 2.1 and 1.8 % at typical, slow and fast.

.. list-table:: Share of the noise power at the LA output by block, trained code 11, 607bd97 and 47fb1da
   :header-rows: 1

   * - Block
     - Typical
     - Slow
     - Fast
   * - TIA
     - 65.7, 66.2 %
     - 65.4, 66.2 %
     - 56.9, 57.6 %
   * - S2D
     - 17.6, 16.5 %
     - 20.3, 19.2 %
     - 21.2, 20.0 %
   * - ``dcoc`` sink
     - 11.3, 12.1 %
     - 7.5, 8.2 %
     - 13.4, 14.5 %
   * - CTLE
     - 4.8, 4.5 %
     - 5.4, 5.1 %
     - 7.5, 7.1 %
   * - LA
     - 0.7, 0.7 %
     - 1.4, 1.3 %
     - 0.9, 0.9 %
   * - Replica, bias and bench
     - under 0.01 %
     - under 0.01 %
     - under 0.01 %
   * - Boost share
     - 86.1, 86.4 %
     - 78.8, 79.0 %
     - 83.2, 83.6 %

The balance bench at slow (commit 47fb1da) left 0 of 20 seeds unbalanced with a largest LA offset of 2.58
mV and a lowest ``lpf`` of 5.46 LSB at 5 µA (0, 2.57 mV and 5.23 LSB in the sign-off run of 74793bd).
The ``la_zero`` residual at slow is 0.057 mV.

Sensitivity with the shot noise through the chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model counted the APD's shot noise in 8 GHz at the midband gain, beside circuit noise integrated through
the boosted chain. It now takes each CTLE code's own shot-noise bandwidth from the noise runs (white current
at the pad through the APD pole and the chain, over the midband gain squared), integrates the noise to where
the chain is 20 dB down with the slicer's aperture as a sinc² weight, gives the pulse the same aperture,
builds each bit from the pulse of its own edge, runs the worst pair of searched bias code and trained CTLE
code among the 20 seeds as the pattern itself at its own levels, and quotes that worst pair at -20 and
-17 dBm. On that model the landed design missed the sensitivity and timing rows. The runs below are model
bench runs of the working state after commit b7dd68b, each named by its build folder.

Before any change (``build/m3_tt``, ``build/m3_fast``): training chose CTLE code 11 at typical and 10 at
fast, where the noise at the slicer is 5.10 and 5.66 µA input-referred with 27.6 and 21.9 GHz of
shot-noise bandwidth. The worst pair (code 254, CTLE 11) gave -13.24 and -14.51 dBm, each above the highest
power whose average the sink's measured range takes, and the timing margin was 0.281 and 0 UI. At code
254 the shot noise on the ones was three times the circuit noise.

Attempt 1, a band limit (``build/c1_tt``, ``build/c1_fast``). Gate capacitance on the CTLE outputs
(``analog/ctle.sp``, 16 devices of 16 fins a side against the 650 ohm loads) puts a pole near 12 GHz that
moves with the loads over the corners. The noise at the slicer at the trained code fell to 3.57 µA and
13.7 GHz at typical (code 01) and 4.05 µA and 15.8 GHz at fast (code 10), and the small-signal sensitivity
to -21.32 and -21.05 dBm. But 9 and 10 of the 20 seeds still trained to codes 10 or 11, the worst pair
(254, 11) gave -14.54 dBm at typical and -18.09 dBm at fast, and the margin 0.188 UI at typical. The sweep
of bias codes put the best sensitivity at code 252 at every corner, two below the search's stop. Kept.
The capacitors raised the balance bench's largest LA offset after training from 1.28 to 6.24 mV at
typical (the same bench on a copy of commit 31982a1 with the CTLE netlist of 8f51402), within the 10 mV
row; the mechanism is not run down.

Attempt 2, the CTLE step's choice and the search limit (``build/r2/model_*``). The CTLE step counts at a
bias lowered until the written code makes errors, where the shot noise that the boost lifts is small, so
codes 01 to 11 counted within the spread of a count (for example 43, 44 and 48 at typical) and the seeds
split among them. The step now takes the lowest code whose count is within half of the fewest and four
more, and LIMIT resets to 10 in place of 30. Every seed trained to 00 or 01 and stopped at 250 or 251,
and the sensitivity was -20.75, -20.80 and -21.29 dBm and the margin 0.500, 0.328 and 0.516 UI at typical,
slow and fast. The best code was 252 at typical and 253 at slow and fast, three codes from the stop, and
the stop, three codes below the top code, gave no headroom for a breakdown above nominal.

Attempt 3, the bias supply's range (``build/r3/model_*``, then the model bench at commit e525efc). The
supply's offset moved from 4.05 to 4.084 V, so the top code gives M = 98.3 in place of 59, under the
specification's bound of 100, and the best gains (35 to 42) lie 1.5 codes lower in the range. LIMIT resets
to 17. The logic bench then showed that a saturated count of 255 fell within half of a fewest of 180, so
the step could take a code whose count had lost the checker's lock (case 16); a saturated count is now
never taken. At commit e525efc the search stops at 250 or 251 at every corner, within two codes of the
best code (251, 252 and 252), and the sensitivity is -20.79, -20.96 and -21.60 dBm and the margin 0.500,
0.344 and 0.594 UI at typical, slow and fast. The -22 dBm stretch is missed by 1.2, 1.0 and 0.4 dB. The
lane at slow at that commit gives 0 errors in 128 bits, 0.964 UI and 312.2 mV at CTLE code 00 and bias
code 250, with the model's eye 4.0 % from it.

Planted CTLE fault stopped the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the sign-off run of commit cc2b895 the planted CTLE fault (``ctle_zero_capacitor_decade``) stopped the
model bench at slow twice over: the small-signal figures raised where the estimated BER stays above 1e-12 up
to 0 dBm, and then the rising and falling steps of the fault's slow tail settled to 848 and 791 V/A by the end
of their run, too far apart for an edge wave. The fault's sensitivity row then gave no value at slow, so the
fault was not counted as caught. The small-signal figures now take the top of the power range, and a pair
whose steps disagree is run as the pattern itself. With both, the faulted model at slow ran to its end and
gave -7.95 dBm and 0 UI (model bench on a copy with the fault's patch, commit 761ac28).

Transient stopped at its start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the ``dcoc`` in place, the pulse transient stopped within its first 20 fs with the
default solver, on a branch of the bench loop or of the ``ctle`` control sources. It runs with
KLU. KLU is kept out of the noise deck, where it is known to break ``.noise``. The bench loop
that holds the sink at the photocurrent also stopped the transient on the data edges, because
the sink's own capacitive current passed through it. The loop's error is now low-passed at
160 Hz in the transients and at 160 MHz elsewhere. The loop is too slow to answer one pulse in
either case.

Drift read with the integrator's own offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drift run opened the loop onto 1 mV and read 10 LSB/µs/mV at typical, about eight
times the rate that the loop's crossover implies. The closed loop had held the integrator at
its own offset of about 8 mV, so the step went from -8 mV to +1 mV. The run now opens the loop
onto +1 mV and -1 mV and takes half the difference. A ``reset`` between the two runs also
dropped an ``alter`` of the photocurrent, which is now a parameter. The run reads
1.16 LSB/µs/mV at typical.

CTLE noise the same at every code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise at the slicer was taken from the noise run at code 01 for every code, so the CTLE step
on the model leaned toward the most boost and chose 11 at every corner. The noise run now gives
each code's own noise (``noise_by_code``), and both the model's rates and the lane model's CTLE
step take it, so training on the model chooses 01 at typical and slow and 10 at fast (``model``
bench at commit 299a736). The pulses at codes other than 01 still come from the 01 pulse runs
through the AC ratio of each code (``model_ctle_codes`` in ``signoff/pending``).

Rated pulses linearised through the LA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model on the pulses run at a rated power's levels took each bit's noise at the slicer
through the LA's local slope at that bit, and gave -24.82 dBm of sensitivity at typical against
-22.37 dBm from the small-signal pulse, because a bit that drives the LA into limiting then
carries almost no noise while the noise at the LA input can still flip it. Errors are now counted
at the LA input, after its pole and delay, which gives -22.66 dBm on the same run (pulse runs at
-22.37 and -17 dBm, typical, corner parameters of commit 74793bd).

Sensitivity beyond the sink's range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted CTLE fault (``ctle_zero_capacitor_decade``) was not caught in the sign-off run of commit
aa23fd0: its small-signal sensitivity of -14.65 dBm led the pulse runs to -3.19 dBm, whose 8.9 mA average
the bench loop could not sink, and the model bench stopped with an error in place of a failing figure. A
pulse run now goes no higher than the power whose average photocurrent at the code lies within the
``dcoc`` transfer's measured range, a sensitivity above it stands on the run there and says so, and a BER
that stays above 1e-12 up to 0 dBm prints 0 dBm, the top of the searched range. With the fault applied the
bench then printed 0 dBm at typical (``model`` bench, commit aa23fd0 with the fix, run alone).

Search limit rule above the code range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench stopped with an error at fast when training chose CTLE code 10, because the noise
at the slicer there (4.60 µA) puts M_opt at code 255.0, above the code range, where the rule has no
code to take the second difference at. The bench now prints the rule's M_opt code and, above the
range, the second difference at code 255 (59.3 at fast, ``model`` bench at commit 299a736).

Jitter out in the tails
~~~~~~~~~~~~~~~~~~~~~~~

A 15-point Gauss-Hermite average over the sampling jitter has its outer nodes at 6.4 sigma,
short of the 7 sigma where a 1e-12 bathtub lies, so it understated the jitter's share there.
The jitter is now turned into noise on each bit through the slope of that bit's waveform.

Model eye below the transistor eye
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's noiseless eye at the slicer is 370 mV at typical, 283 mV at slow and 340 mV at fast
(``model`` bench), 6 to 12 % below the 417, 300 and 387 mV of the ``lane`` bench figures in
the README. Loading the LA with the measured 1.6 fF of the slicers and the ``dcoc`` sense pair
in place of 6 fF moved the typical eye by under 1 mV, so the load is not the cause. The model
applies the LA's DC transfer before one fitted pole, which cannot swing past the DC limit. The
error is inside the 20 % that the specification allows and is not corrected.

Slicer decision noise
~~~~~~~~~~~~~~~~~~~~~

Attempt 1. The assumed 1 mV rms was replaced by the ``slicer_noise`` deck of the block runs
(``rxlane/blocks.py``). A DC operating point with the clock held in evaluate was tried first and
set aside, because with balanced inputs it settles with the pair drains at 24 mV and a
small-signal gain of 0.009 to the latch nodes, the state after a decision rather than during
one. The deck now holds ``dn`` and ``dp`` at the supply, where the pair carries its integration
current, takes the white input-referred density from a ``.noise`` run, and takes the
integration time from a free slicer on one clock edge, until ``dn`` and ``dp`` have fallen by
0.2 V. The ``model`` bench at commit 068e668 gave 19.6 nV/√Hz over 13.7 ps (3.73 mV rms) at
typical, 26.3 nV/√Hz over 16.9 ps (4.52 mV) at slow and 17.0 nV/√Hz over 11.6 ps (3.52 mV) at
fast, in about 5 s of CPU a corner, and the runs at commit a8af01e repeat these figures. The held
pair sits at 0.09 V of drain to source and works in triode, because the tail switch and the
latch devices take most of the headroom, so the differential transconductance is only 0.22 mS
and the slicer is about four times noisier than the figure that was assumed. Referred to the
TIA input through the 8.5 kΩ chain gain it adds 0.44 µA in quadrature to 5.0 µA, and the typical
sensitivity moved from -22.19 dBm in the earlier model run to -22.18 dBm, both at code 253. The
change was kept.

SAR comparator offset
~~~~~~~~~~~~~~~~~~~~~

Attempt 1. The block runs now run the SAR comparator alone at the ``lpf`` of the operating sink
current (``rxlane/comparator.py``), a DC sweep to the preamplifier's balance and then a staircase
of six 0.8 mV string steps about it. With no mismatch the ``model`` bench at commit 068e668 gave
a threshold of +0.018 mV (+0.005 LSB) at typical, +0.013 mV at slow and -0.045 mV at fast, each
within a bracket of 0.8 mV, so the comparator alone has no offset to speak of. The -0.30, +0.09
and -0.26 LSB that the ``sar`` bench prints as its nominal offset are taken from whole
conversions, where the string's settling error at the firing adds to the threshold, so they are
not the comparator's alone. No run here separates the two. The same deck measures the
comparator's input noise, 1.09 mV rms at typical, 1.93 mV at slow and 1.06 mV at fast, where the
preamplifier gain is 7.3, 3.5 and 7.0. The slow figure is about twice the 1 mV that the model
assumed before, and with it and one reading a code the ``model`` bench at slow stopped seeds
between codes 250 and 252, and one search took 316 µs (Search margin at limit 15). At fast,
trapezoidal integration stopped the staircase at its last firing, and the run with gear that
followed gave the threshold, but sign-off voided that run's figures because its output reported
the stopped transient. Gear now runs first. At commit a8af01e the thresholds are +0.005, +0.017
and -0.045 mV, every staircase ran by gear at its first try, and the comparator decks took 15 to
19 s a corner. The change was kept.

Block run time
~~~~~~~~~~~~~~

The block runs took 402 CPU seconds at typical (model bench, commit fc2367e), and most of it went
into operating points. The front end's closed sink loop never converges by the direct Newton
attempt, so every ``op`` and the operating point under every ``ac``, ``noise`` and ``tran`` spent
100 iterations on that attempt and about 600 more on dynamic gmin stepping, about 4 s each. The
``fetrim`` deck alone holds 19 of them, and the ``noise`` deck 17.

Attempt 1. The ``fetrim`` codes were driven from one DC sweep of an index through behavioural
sources, so that each code would start from the last one. Every sweep point still fell back to gmin
stepping and the deck took 116 s against 89 s. It was taken back.

Attempt 2. The node voltages of one front-end operating point at 16.7 µA were given to the decks
as ``.nodeset`` lines. At its own operating point a nodeset brought an ``op`` down to 4 iterations,
but the ``fetrim`` deck at 100 µA still needed gmin stepping for its first point and then took
354 s in all. It was taken back.

Attempt 3. The front-end and ``dcoc`` decks now set ``.option noopiter gminfactor=1.5``, so every
operating point goes straight to gmin stepping in steps of 1.5. An operating point then takes
about 180 iterations and 0.9 s. The spice3 gmin stepping (``gminsteps`` above 1) and source
stepping both fail on this circuit. The ``dcoc`` transfer is swept in 4 µA steps instead of 2 µA,
because linear interpolation of the 2 µA table from every second point is within 0.034 mV
(0.009 LSB). The nominal integrator deck of the offset method takes the same option. The block runs
then took 269 CPU seconds at typical (commit 7e55f35). The ``ctle_codes`` deck then dropped the
``op`` ahead of each ``ac`` analysis, which finds its own operating point, and ``fetrim`` took code 0
from its first operating point. At commit 3eb99fd the block runs took 248 CPU seconds at typical and
203 at slow (``rxlane.blocks.run`` alone, on the netlist of the model bench), against 402 at typical
(``block_cpu_s`` of the model bench) and 306 at slow (``rxlane.blocks.run`` alone) at fc2367e.
Every table of the corner parameters stayed within 0.04 % of the run before at both corners, the
``dcoc`` transfer read on the old sink points within 0.015 LSB at typical and 0.020 LSB at slow, and
the SAR comparator threshold moved by 0.8 µV. The LA output offset at the operating point
(``la_dc_mv``, 0.6 mV at typical) moved by 1.3 µV, which is the operating point's own tolerance. The
model bench at typical gave the same sensitivity (-22.37 dBm), search code error (1), searched code
(252), search time (235.1 µs) and eye height (441.6 mV), and its CPU time fell from 910 to 734 s
(commit 7e55f35).
The change was kept.

.. list-table:: Block decks at typical, seconds (one process a deck)
   :header-rows: 1

   * - Deck
     - fc2367e
     - 3eb99fd
   * - pulse_large, pulse_small
     - 21, 19
     - 19, 17
   * - noise
     - 62
     - 26
   * - dcoc
     - 57
     - 30
   * - ctle_codes
     - 22
     - 6
   * - fetrim
     - 89
     - 25
   * - nominal integrator table
     - 36
     - 30
   * - load, la, slicer_noise
     - 6, 1, 4
     - 6, 1, 4

The nominal slicer table (73 s) and the SAR comparator staircase (22 s) are unchanged.

Corner sweeps
-------------

Second lane run at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first crossing run, ``signoff sim signoff/lane.toml lane --corner slow --at temp=0``, started two lane
runs side by side, because the doubled-wire eye rows sit at the slow corner at ``cwire`` 0.3 fF and ``--at``
keeps them. With its block runs each lane run holds two ngspice processes, so the step held four. It was
stopped. Both sweep scripts now name the corner's own ``cwire`` at 1x, so every step is one lane run, and
the lane steps pass ``-j 1``.

Benches that cannot run at the passive crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim`` refuses ``--at rscale`` and ``--at cscale`` for the ``noise`` and ``la_zero`` decks
(``SIGNOFF ERROR: the deck of bench noise never uses {rscale}``), although their cells carry both scales.
At the two crossings with moved passives, ``scripts/deck_at.py`` therefore runs the deck through
``signoff sim`` at the corner, sets ``rscale`` and ``cscale`` in signoff's copy of the deck and runs that
copy again with the same models and cells. The crossings table takes the noise and LA zero figures of
those crossings from that copy.

Lane transient stopped at ss and 0 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the crossing of ss, 0.665 V and 0 °C the lane's operating point converged only with KLU, and the
transient (commit 44a87fa, ``make crossings``) stopped at 1.2775 ns with the step at 2.5e-24 s and
"trouble with node zero", 27 ps after the rising edge of slicer A's clock, while the slicer resolves. The
named nodes are control inputs held by the bench, so they are not the cause. Each attempt below ran the
same deck to 2.5 ns with one change.

Attempt 1. Gear in place of trapezoidal integration stopped at 1.2731 ns, and the default ``abstol`` and
``chgtol``, ``trtol=10``, and ``chgtol=1e-14`` each stopped between 1.2725 and 1.2775 ns.

Attempt 2. The bench source of ``zero`` through 10 ohm in place of 1 kohm, and KLU without ``rshunt``,
each stopped at 1.2775 ns.

Attempt 3. Sparse in place of KLU, with the same shunts, ran the deck to 2.5 ns. The lane bench now runs
its transient on Sparse wherever only a KLU setting reached the operating point. At the three corners the
first setting, ngspice's default Sparse with ``rshunt=1e12``, reaches the operating point, so their transients
do not change. The whole lane at that crossing then ran on Sparse (``make crossings``, commit b618dc0,
1937 CPU s) with 0 errors in 128 bits, an eye of 0.772 UI and 584.6 mV, and 1.1 % of model agreement.

Block budgets at the crossed corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` (commits 00ebbb2 and earlier, table in ``crossings.md``) ran every block deck, the
``noise``, ``la_zero``, ``lane`` and ``balance`` benches at the four crossings. Every lane and balance row
held at every crossing, while some block figures missed the plan's budgets: the TIA gives 346.6 and
331 ohm and the S2D a gain of 2.38 and 1.97 at ff, 0.665 V, 110 °C and at ss with R and C at 0.8, the LA
gives 15.1 dB at the latter and 18.7 GHz in its first stage at ff with R and C at 1.2, and the slicer
resolves 1 mV in 41 to 55 ps. These budgets were written for the three corners and are listed in
``signoff/pending`` as they stand. The LA output swing follows its resistor loads, because its tails
come from the reference current, so it runs from 58 mV a side at ss with R and C at 0.8 (an eye of
104.8 mV) to 437 mV a side at ff with R and C at 1.2 (713.5 mV). Its two outputs stay symmetric within
6.1 mV in their high and low levels at every crossing.

Budgets met or looser than the lane needs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The TIA's 350 ohm at fast is met at 358 ohm since its feedback resistor went to 490 ohm, and the
``dcoc`` sinks at least 413 µA at every corner and 419 µA at every crossing, so both rows left
``signoff/pending``. The ``dcoc``'s 0.1 mW besides the sunk current is met at 300 µA, the top of the
search's range, at every corner (0.083 to 0.098 mW) and crossing (0.084 to 0.095 mW), and is passed only
between 300 and 419 µA (0.114 mW at typical, 0.125 mW at fast), which no training step or search
reaches. The lane's energy per bit is 0.200 to 0.316 pJ/b against 0.6 pJ/b, so that row left
``signoff/pending`` too, with this reason.

LA zero residual below the unit check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 0.665 V and 0 °C the ``la_zero`` deck prints 0.00076 mV, and ``signoff sim`` marks the row not
measured because the value looks as if it lacked its prefix, so the run exits 1. The figure is right,
because the zeroed LA leaves microvolts, so the bench now lists ``zero_residual_mv`` in ``as_printed``.

Sign-off run time
-----------------

CPU time of the sign-off run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI must finish within 30 minutes on 8 cores, so the bench jobs of ``signoff run`` must sum to less
than about 11500 CPU seconds. In the sign-off run at commit f12c065 the benches printed 1040 to 1387 s
for each of the four lane jobs, 622 to 694 s for the model, 680 to 911 s for the balance, 578 to 674 s
for the offset and 873 and 921 s for two of the sar jobs, about 14000 s with the logic job and the third
sar job. Earlier work on the block decks and the offset bench is described under Block run time and
Bench time. Every change that was kept keeps the seeds, the 15 mV sigma and the 128 compared bits.

Attempt 1. The typical lane deck of that run was cut to 1.5 ns and run with ``rusage``. It took 1182
accepted and 15 rejected time points, 4211 Newton iterations and 105 s, 83 % of it in device
evaluation. After every corner of a PULSE or PWL source the step restarted at 0.2 ps and doubled up to
the 2 ps ceiling, and these corners (about 100 a nanosecond) made about a third of the points.
``.option minbreak=2p`` left the same 1197 time points, and gear integration took 1322 accepted and 185
rejected points. Both were taken back.

Attempt 2. The lane bench now drives its clocks and photocurrent from B sources with the same
piecewise-linear waves, which set no breakpoints (``rxlane.spice.clock_expression``, checked against
PULSE by ``tests/test_spice.py``). On the 1.5 ns copy the deck took 779 accepted points and 3164
iterations, and the LA output difference stayed within 2.1 mV of the PULSE deck with its zero
crossings within 0.18 ps. ``signoff sim signoff/lane.toml lane --corner tt`` at commit 9d699c4 gave the
figures of the table below. The eye width fell by 0.5 %, the slicer clocks moved by 0.035 ps against
the eye centre, and the other figures moved by less than 0.3 % of their value or of the LA swing. The LA high and low differences, small differences of levels
near 634 and 324 mV, moved by 0.19 and 0.11 mV. Its operating point and transient ran for 664 s against
993 s in the sign-off run, and the bench reported 962 CPU seconds against 1175. The change was kept.

.. list-table:: Lane bench at typical before and after the B sources
   :header-rows: 1

   * - Figure
     - f12c065 (sign-off run)
     - 9d699c4
   * - Bit errors in 128
     - 0
     - 0
   * - Eye width, UI
     - 0.776
     - 0.772
   * - Eye height, mV
     - 426.4
     - 426.4
   * - Eye centre delay, ps
     - 82.88
     - 83.0
   * - Latency, ps
     - 478.6
     - 478.7
   * - LA swing p and n, mV
     - 311.1, 309.0
     - 311.6, 309.2
   * - LA high and low difference, mV
     - -1.259, -3.356
     - -1.069, -3.463
   * - clk8 from the eye centre, ps
     - -1.764
     - -1.729
   * - Total power, mW
     - 3.936
     - 3.936
   * - ``lpf`` ripple, LSB
     - 0.01291
     - 0.01291
   * - Model eye error, %
     - 3.555
     - 3.555

Attempt 3. With the B sources, step ceilings of 3 and 4 ps took 621 and 542 accepted points on the
1.5 ns copy but rejected 147 and 152, and the LA crossings moved by 0.95 and 2.2 ps, which is 2 and
4.5 % of the eye width. Both were taken back.

Attempt 4. A preamble of 16 bits that started at PRBS7 bit 16, ahead of the same 128 compared bits,
cut the transient by 1 ns (commit 33b4b65). The lane bench at typical reported 869 CPU seconds, and the
eye moved by less than 0.5 %, but ``lpf_ripple_lsb`` fell from 0.0129 to 0.0010 LSB. The first 16 bits
of the sequence hold three ones, and the offset loop answers them with a fall of ``lpf`` of about
7 µV a nanosecond that the ripple over the compared bits takes in. Without those bits the row would
judge a quieter stimulus, so the preamble is again 32 bits from bit 0 (commit 9d699c4).

Attempt 5. The first operating-point aid of the lane bench is now ``rshunt=1e12 noopiter
gminfactor=2``, with the earlier list behind it (commit 910583a). On the operating-point decks of the
sign-off run it took 14, 10 and 38 s at typical, slow and fast against 22, 17 and 53 s, and ``lpf``
moved by 10 nV. The bench solves two operating points, so this saves 14 to 30 s a job. ``benches/lane.py
--compared 16`` at fast, run outside sign-off on that run's netlist, reached its operating point with
the new aid at the sign-off run's TIA input (0.3505 V) and ``lpf`` (70.81 mV) and made no bit error.
The change was kept.

Attempt 6. The balance bench's sessions add ``gminfactor=1.5`` to ``klu noopiter`` (commit 2adf874).
Seed 1 at typical took 23 s against 32 s in the same conditions, while a factor of 3 took 33 s and
Sparse in place of KLU 23 s. All 20 seeds at each corner, one session at a time outside sign-off,
printed every figure of the sign-off run (no unbalanced seed, a worst LA offset of 1.282, 2.574 and
1.74 mV at typical, slow and fast) in 575, 417 and 527 s, against 824, 680 and 911 s with two sessions
at a time in the sign-off run. The change was kept.

Attempt 7. The integrator decks of the offset bench's seeds take the nominal deck's
``noopiter gminfactor=1.5`` (commit 2adf874). Seeds 1 to 3 at typical took 22 s in their integrator
decks against 28 s. Over the 20 seeds at each corner every integrator code and offset matched the
sign-off run, apart from 8.19 against 8.20 mV before trim on seed 11 at slow, and the integrator decks
took 153, 126 and 150 s against 205, 143 and 222 s. The change was kept.

Attempt 8. A B-source clock in the offset bench's slicer deck cut the slicer CPU time of seed 1 at
typical from 22 to 21 s and moved both trimmed thresholds by 0.1 mV, one step of the bisection. The slicer transients are held by the latch's regeneration rather than by breakpoints (163
points in a 255 ps transient against 128 at the 2 ps ceiling), so it was taken back.

Attempt 9. The block runs with a gmin factor of 2 in place of 1.5 (``rxlane.blocks.run`` alone at
typical, one deck at a time) took 22 s for the ``noise`` deck against 24 s but 33 s for ``fetrim``
against 17 s. A single front-end operating point took 285, 227, 89, 284 and 382 iterations at factors
of 1.5, 2, 3, 5 and 10, so no factor is faster on every deck. It was taken back.

Attempt 10. The nominal slicer table bisected each code pair from a bracket on the path of its full
window, chosen from the shift that the codes already measured predict (interpolated, or mirrored
about code 0), so that the table stays exactly that of the full windows. ``benches/offset.py --corner
tt --nominal`` gave the same table to the last digit in 69 transients against 75, because the
bisection path often runs within 1 mV of the prediction, and no halving can then be skipped. It saved
about 5 s of each block run and was taken back.

Attempt 11. The ``dcoc`` deck of the block runs measured the ``lpf`` drift in two 1.4 µs transients,
although the corner parameters take the drift rate from the offset method's nominal integrator table
and read the deck's own value only where that table was missing. The transients, the ``op`` ahead of
the crossover's ``ac`` analysis (which solves its own operating point) and the placeholder trims for a
missing offset method are removed, and a missing table now stops the block runs. The ``pulse_large``
deck reads its gains at 100 and 500 MHz from one ``ac`` sweep instead of two, which saves one
operating point, and checks the frequencies that it read. ``rxlane.blocks.run`` alone at typical, one
deck at a time, took 214 s against 238 s (``dcoc`` 9 s against 31 s, ``pulse_large`` 15 s against
17 s), and the corner parameters at typical, slow and fast equal those of the sign-off run to the
last digit. The change was kept.

By the runs of attempts 2, 5 to 7 and 11 the sum falls to about 11800 s, so the figure is still
missed by about 300 s. These runs were made at a lower load than the sign-off run's eight jobs at a
time, so the sum that sign-off measures may be higher. The rest lies in the training harness and the block runs. One training seed takes about 18.5 s,
of which the search takes 10.5 s (the RTL idling with its clocks alone takes 4.2 s over the same
235 µs), the CTLE step 3.7 s and the zeroed trims 3 s, and the block runs take about 240 s for each of
the seven lane and model jobs, 65 s of it in the nominal slicer table.

The sign-off run of a clean clone at commit 6039a6e, with these changes, the sar bench's own (SAR
comparator, Offset seed time) and the benches listed longest first in ``signoff/lane.toml``, took 1577 s in
sign-off and 1607 s for the whole ``.ci/run``, so the CI fits in 30 minutes. Its jobs printed 772 to
1030 s of transient for the four lane jobs, 659 to 712 s for the model, 365 to 521 s for the balance,
583 to 605 s for the offset and 540 and 603 s for the sar jobs at typical and slow.

Sign-off run with the flow and the faults
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is not fixed. ``.ci/run`` on a clean clone of commit 1ac9e24 took 1:04:50 on 8 cores and 22833 CPU s
(380 CPU minutes, user and system), against 30 minutes and 180 CPU minutes. The ``spec`` check took 2657 s
and the ``faults`` check 1203 s after it. The ``flow`` bench alone took 1672 s and 5643 CPU s, of which
detailed routing with 8 threads took 65 CPU minutes (47 with 3 threads in an earlier run). It started about
20 minutes into the run, so it ended the ``spec`` check. The faults rerun the model bench at three corners
and the flow once, stopped after its first routing iteration. The logic holds 8122 cells after repair, 928
of them the kit's asynchronous-reset flip-flops, whose pin access dominates routing. The next steps are a
smaller logic (shared time-outs, synchronous reset) and a flow fault that ends before detailed routing.

Attempt 1. Every register of the logic behind the two reset synchronisers now resets synchronously, so
synthesis maps them to plain flip-flops (commit 34a9dfb). The ``rx_sar`` control keeps its asynchronous
reset, because the SAR bench releases reset before the first clock edge. At 50 % utilisation the flow bench
took 4847 CPU s with 3 threads and met every flow row, so the flip-flops were not what made routing slow.

Attempt 2. The flow pads every cell by one site in global and detailed placement at 45 % utilisation and
routes on M2 to M5 (commit e01c64f). Pin access fell from about 8 CPU minutes to about one, at both global
and detailed routing, and the clean-up pass on the last few violations went away. The flow bench took 3771
CPU s with 3 threads (1876 s on a shared machine), with a setup and hold slack of 20.1 and 51.4 ps at slow
and 129.6 and 21.3 ps at fast and no violation. Its three full detailed-routing passes still take 975, 1179
and 610 CPU s whatever the utilisation, padding or top layer. The layout fault now stops routing after
iteration 0 and left 1672 violations in 1799 CPU s (commit 1c288d3), against 2883 CPU s for a stop after
iteration 1.

Attempt 3. The offset bench bisects a trimmed slicer's flip in a window from 1.5 mV below zero to 4.8 mV
above it, since the trim leaves the flip between zero and one trim step, and sweeps the untrimmed
integrator 16 mV either side of its trim code before the whole range (commit e04b2d2). At typical, seeds 1
to 3 took 10 % fewer Newton iterations, every trim code of the 20 seeds at each corner stayed the same, and
the offsets after trim moved by at most 0.07 mV, inside the bisection's 0.1 mV. Sparse in place of KLU and
gmin steps of 2 in the balance bench cost more at fast than they saved at typical and were taken back.

``.ci/run`` on a clean clone of commit d0d1f96, with these attempts and those of the lane and model bench
time below, took 47:14 on 8 cores and 18047 CPU s (301 CPU minutes), against 1:04:50 and 380 before. It
ended SIGNOFF OPEN with all four faults caught. The flow bench took 3964 CPU s (50 CPU minutes of detailed
routing with 8 threads) and the layout fault 1983, the four lane jobs 3794, the model jobs 1136 and their
rerun in the CTLE fault 1864, the balance jobs 1558, the offset jobs 1733 and the sar jobs at typical and
slow 1215. The figure is still missed by about 120 CPU minutes. The flow's full routing passes scale with
the 7415 cells of the logic, so the next step is a smaller logic, and the mismatch benches' slicer
transients, cold operating points and SAR conversion hold most of the rest.

In the same run the ``sar_reading_wraps`` fault was not caught: in the fault's copy the logic bench's
simulator found ``benches/model.py`` as the ``model`` package, because a module path that already held the
project root kept it behind the benches folder, so the bench crashed instead of failing case 20. The logic
bench and the training harness now put the root first. ``benches/logic.py`` with that module path then passes
its 22 cases on commit 8f9bde9 and fails case 20 alone on a copy with the fault's patch applied, and sign-off's
fault check, run on a configuration that holds the logic bench alone, caught the fault (``logic_bench`` 1, at
most 0). The whole ``.ci/run`` was not run again after this fix.

``.ci/run`` on a clean clone of commit 8af1c15, which differs from d0d1f96 only by a refactor of the
netlist splitting, took 40:13 and 16145 CPU s (269 CPU minutes), caught all four faults and printed the same
figures. The flow bench took 3541 CPU s and the layout fault 1359, the four lane jobs 3840, the model jobs
1050 and their rerun in the CTLE fault 1195, the balance jobs 1607, the offset jobs 1731 and the sar jobs
1416.

Attempt 4. The training harness and the logic bench run in Verilator, after the lane model's reads moved to
the falling 2 GHz edge (Training reads at the clock edge): at commit b8fde23 the model bench's training at
typical took 130 CPU s against 311 s in the 8af1c15 run, and the logic bench's 22 cases 97 s of wall time
against 275 s. The lane transient and the offset bench's slicer transients run with a 3 ps step ceiling in
place of 2 ps. The lane at slow then took 3932 time points against 5794 and at fast 4973 against 6187, with
the eyes within 1.3 mV and 0.004 UI of the 2 ps runs; at 4 ps both the lane and a slicer transient at fast
stopped on a collapsed time step. In the bench runs at b8fde23 the lane jobs took 569, 643, 944 and 631 CPU s
(typical, slow, fast, slow with 2x wire) and the offset jobs 417, 401 and 423 s, against 944, 886, 1148 and
862 s and about 577 s a corner in the 8af1c15 run. A layout fault that raised the core utilisation to 90 %
with the cell padding left in stopped global placement on 127.6 % utilisation after 177 CPU s of the flow.
``.ci/run`` on a clean clone of commit deb4b38, which had it in place of the fault that stops detailed routing
after iteration 0, took 34:14 on 8 cores and 12313 CPU s (205 CPU minutes), with the flow bench at 3888 CPU s,
the lane jobs at 2796, the offset jobs at 1017, the balance jobs at 1411 and the CTLE fault at 1092. Its fault
check failed on that fault: sign-off counts a fault as caught only when its row goes from pass to fail, and a
flow that stops gives the row no value. The fault that stops detailed routing after iteration 0 is back.
``.ci/run`` on a clean clone of commit b7979dd, with it, ended SIGNOFF OPEN with 24 of 25 items and all four
faults caught, and took 43:54 and 15567 CPU s (259 CPU minutes): the flow bench 4186 CPU s and its fault 1907,
the lane jobs 3267, the offset jobs 1360, the balance jobs 1562 and the CTLE fault 1009. Its lane, offset,
balance, sar and flow jobs took 7 to 38 % more CPU than the same jobs in the run of deb4b38 two hours earlier,
with nothing else of this project running beside either run and no change between the two commits but the
layout fault's patch and text, so the two runs differ by the layout fault (1907 against 177 CPU s) and by the
machine's speed at the time. Global placement without timing drive was tried and taken back: it gave 7929
cells after repair and 3874 CPU s for the flow bench, against 7415 and 3541.

Sign-off run on two cores
~~~~~~~~~~~~~~~~~~~~~~~~~

CI can land on a machine of two cores and has 120 minutes. ``.ci/run`` of a clean clone of commit 3707560,
pinned to two CPUs with ``NUM_CORES=2``, took 119.6 minutes and 232.7 CPU minutes, with the flow started
42 minutes in. The table gives each job's own CPU time (user and system) in single bench runs, with two
threads where the job has threads, before and after the changes below. The flow and layout fault runs of
commits 2931c24 and c5dce4a shared the machine with other flow runs, and the rest ran beside at most two
other benches.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Job
     - Before
     - After
     - Runs
   * - ``flow`` bench
     - 1607 s
     - 1203 s, 1296 s
     - commits 2931c24 and c5dce4a, and 4152e16 with the training repairs
   * - ``route_first_iteration`` fault
     - 425 s
     - 677 s
     - commits 2931c24 and 4605689
   * - ``lane`` deck at fast
     - 309 s
     - 188 s
     - commit 2931c24, truncation error tolerance 7 and 25
   * - ``lane`` at typical, both wire loads
     -
     - 613 s
     - commit 4605689
   * - ``model`` at typical
     -
     - 172 s
     - commit 2931c24, 96 s of it block runs
   * - ``sar`` at typical, slow, fast
     - 258, 234 s, no value
     - 108, 114, 130 s
     - commits c5dce4a and 97d2c9a
   * - ``logic``
     - 63 s
     - 71 s
     - commits c5dce4a (22 cases) and cc22dbe (26 cases)

Synthesis mapped all 834 rising-edge registers to DFFHQx4, the largest flip-flop, whose pins crowd detailed
routing. With the x4 flip-flops on the flow's list of cells not to use, the registers map to DFFHQNx1, the
logic holds 7402 cells, and routing converges in fewer passes, with the same slack (20.9 and 60.5 ps at
slow, 135.0 and 19.7 ps at fast) and no violation. The layout fault, which stops routing after its first
iteration, still leaves 1611 violations, and its first iteration now costs more. A global route that
lowers the capacity of the lower metals cut the first iteration's violations from 1130 to about 700 on the
x4 flip-flops, but with the x1 flip-flops the flow took 1475 to 1697 CPU s, so it was not kept.

At fast the lane deck rejected 1215 of 6188 time points at ngspice's default truncation error tolerance of
7. At 25 it rejected 52 of 3939, and the eye, errors, energy and ``lpf`` ripple at typical are the same to
four digits (lane bench at typical, commit 4605689). The SAR bench finds each seed's offset from two to five
single decisions in place of a staircase (Offset by single decisions).

``.ci/run`` of a clean clone of commit 74793bd with an empty HOME, pinned to two CPUs with ``NUM_CORES=2``,
took 51:19 and 6017 CPU s (100 CPU minutes), against 119.6 minutes and 232.7 CPU minutes at commit 3707560.
It ended SIGNOFF OPEN with 24 of 25 specification items met (``sar_offset`` misses at fast) and all four
faults caught. The rows took 2440 s and the faults 621 s after them. Its jobs printed these CPU times: the
lane 328, 311, 308 and 382 s (typical, slow, slow with 2x wire, fast), the model 160, 138 and 156 s, the
offset 215, 206 and 184 s, the balance 231, 159 and 224 s, the sar 126, 106 and 114 s, and the flow 1384 s
in 1212 s of wall time. Among the faults, the CTLE fault's model jobs took 149, 134 and 162 s and the layout
fault 670 s. The run of commit 2e0486e, with the same logic before a refactor of the trim's first step,
took 51:52 and 6085 CPU s with the same figures but the flow's.

Lane and model bench time
~~~~~~~~~~~~~~~~~~~~~~~~~

At commit 1ac9e24 the lane bench took 867, 791, 1876 and 771 CPU s (typical, slow, fast, slow with 2x
wire) and the model bench 653, 628 and 674 s. At fast the lane's first operating-point aid failed after
19 minutes, because every corner's operating point held both slicer latches and the SAR comparator's latch
on their metastable middle (both nodes at 0.336 V at fast), and gmin stepping then failed at the slicers'
trim varactors. The lane deck now starts each latch with one node low by ``.nodeset``. The aid then
converges at fast in 52 s, ``lpf`` moves by under 0.1 uV, and the LA outputs stay within 6.3 mV of the old
waves, at their edges only. The lane and model jobs of a corner also made the same block runs. They now
share them through ``spec/block_runs``, keyed by a hash of every input, so a fault's changed netlist runs
its own. ``signoff sim signoff/lane.toml lane model -j 2`` at commit 71c989d printed every row figure of the
sign-off run and the same trims and codes seed by seed, in 968, 891, 1060 and 799 CPU s for the lane and
420, 447 and 442 s for the model, on a machine loaded with other jobs. The RTL PRBS checker then held most
of a training seed's time, so its next word is now one function of shifted XORs instead of 64 mask
reductions, equal to the masks on 40000 words of both patterns in Icarus.

The store broke the rule that benches share no results, since a lane figure could rest on block runs that
the model job made, and the logic bench and the training of the model shared one Verilator build in the
same way. Both are gone (commit 2931c24). Every lane, model and logic job makes its block runs and its
Verilator build in its own run folder. The model bench at typical then took 172 CPU s alone, of which 96 s
were its block runs and 53 s its training, with the same sensitivity (-22.37 dBm), searched code (252) and
search time (238.3 us) as before.

Training reads at the clock edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The training of seed 1 at typical, on the corner parameters of the sign-off run of commit 8af1c15, counted
CTLE errors of 255, 151, 90 and 52 at codes 00 to 11 in Verilator against 84, 28, 15 and 9 in Icarus, with the
same search trace, trims and trained code. The lane model read the training and CTLE states, the CTLE code and
the slicer trims, and wrote the demux bits, in a callback on the rising 2 GHz edge, where the logic's state
changes. There Icarus gives the values before the edge and Verilator those after it, so the model started and
stopped its data one word apart in the two simulators. The words were the same, but the scout counts, which
stop at the first window with an error, ended at another bias code, and every code then counted at another
gain. The model now reads and writes on the falling 2 GHz edge, where no state of the logic changes, and the
deserialiser captures each write on the next falling edge. Seed 1 then gives the same search, trims, code and
counts (255, 151, 90 and 52) in both simulators. The training harness and the logic bench now run in
Verilator. Seed 1 took 7.5 s against 21 s in Icarus on the same machine, on the tree of 8af1c15. In the bench
runs at commit b8fde23 the model bench's 20 seeds at typical took 130 CPU s, against 311 s in the sign-off run
of 8af1c15, which shared the machine with seven other jobs, and the logic bench passed its 22 cases in 97 s of
wall time against 275 s. On a copy with the ``sar_reading_wraps`` fault's patch applied the Verilator logic
bench fails case 20 alone. The reset test, which looks for unknown values that Verilator does not have, stays
in Icarus.
