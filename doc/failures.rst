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

The transimpedance is 288 ohm at the fast corner, below the 350 ohm that the
specification sets at the slow corner, because the feedback resistor follows
``rscale`` down to 0.8. This is not fixed. Raising the resistor until the fast
corner reaches 350 ohm would leave the slow bandwidth at about 8.0 GHz with no
margin. A higher loop gain would need more inverter current, and the fast
corner already draws 1.41 mW of the 1.5 mW allowed.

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

This is not fixed. At the slow corner with the input common mode at 0.45 V, the
bottom of the range from ``s2d``, the tails are pushed back toward triode and the
peak over DC falls to 11.5 to 11.7 dB against 12 dB. At 0.475 V it is 12.6 to
13.0 dB. A cascode tail would raise the tail output resistance, but the lane allows it
only with a matching change in ``bias``.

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
every corner.

Common mode while zeroing at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The zeroing sinks first matched the nominal 1 mA of the second tail. At slow the
tail delivers only about 690 uA, because its drain sits at 0.11 V, so the sinks
pulled harder than the tail and the PMOS sources ran out of range. The common
mode fell to 0.446 V. The sinks now carry 700 uA in total, the common-mode loop
trims the rest, and the common mode while zeroing is 0.47 V at slow.

DC offset loop
--------------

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

The slope window (0.38 LSB/µA minimum, 300 µA inside 120 LSB) leaves 5 % for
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

The specification's 40 ps for a 1 mV input is not met: the slicer bench gives
42 ps at typical and 55 ps at the slow corner. The trim varactors (64 fins on
each pair drain) set most of the pair drain capacitance, and the first phase of
the decision takes about 20 ps at typical. A shorter resolve time needs either a
smaller trim range or a trim element that does not load the pair drains.

Trim step and range across corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The varactor trim moves the threshold in proportion to the input pair's current
over its transconductance, which rises from the slow to the fast corner. The
mean step is 2.41 mV at slow, 2.74 mV at typical and about 3.1 mV at fast, and
the steps grow by about 10 % toward both ends of the code range. So the range at
slow (±74 mV) falls short of the specification's ±90 mV while the largest step
at typical (3.1 mV, at the ends, measured to ±0.45 mV) and at fast exceeds
3 mV. No single unit size meets both. A step that tracks the corner less needs a
trim referred to a voltage, for example a small auxiliary pair driven from a
resistor ladder.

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

The replica unit and the bias diode see different drain voltages at each
corner, and the nmos copy that feeds the bias diode does too. The string
current is therefore 9.4 µA at slow and 10.9 µA at fast instead of 10 µA, so
the top misses 0.6 V at slow and 0.4 V at fast by 7 to 10 %. The fix is a
replica whose drain is held at the bias diode voltage by a second small
amplifier, together with a bias copy at the reference drain voltage.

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

With the comparator's first stage on the string output, the first step of a
reading (code 0 to 64) is 0.34 LSB short of its final value at typical when
the comparator fires, and 0.88 LSB short at slow. The 32 LSB step is about
0.12 LSB short at typical. These trials are decided with more than 12 LSB
between ``lpf`` and the string. At typical, every trial that is decided with
less than 4 LSB is within 0.06 LSB at the firing. This stands, and the
string's switch tree is the place to speed it up.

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

Offset spread above 2 LSB on some seeds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Over 20 fixed seeds at typical, with 15 mV of threshold sigma on every
comparator device, the offset has a mean of +0.40 LSB and a sigma of 1.20 LSB,
and three seeds exceed 2 LSB (worst +2.50 LSB). The preamplifier balances
within about 1 LSB on every seed. The rest comes from the latch, whose own
offset is divided only by the preamplifier gain of about 7 at typical (seed 9
balances at +0.8 LSB and flips at +2.0 LSB). This stands. A third gain stage
or more parallel instances in the latch would bring the worst seed under
2 LSB.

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

Logic one clock late in the conversion bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first conversions through ``rx_sar`` in Icarus read 233 where about 78
was due. The ``d_cosim`` model delays its outputs by 1 ns unless told
otherwise, so each code reached the string exactly when the comparator fired
on it. The bench now sets a 50 ps delay. The ADC bridge of the word clock had
two thresholds as well, and a clock that passes through the unknown state
between them gives Icarus two rising edges. Every bridge into the logic now
has one threshold at half the supply.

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
