DC offset loop failures
=======================

Gate-referred lpf cannot reach the SAR range
--------------------------------------------

With ``lpf`` on the gate of the degenerated branch, ``lpf`` is the branch
gate-source voltage plus the degeneration drop. A slope of 0.38 LSB/µA needs
about 0.45 V of degeneration drop at 300 µA, and the gate-source voltage on
top of it puts 300 µA above 120 LSB at typical and above the supply at slow.
The integrator now drives the branch gate, and ``lpf`` is the degeneration
voltage amplified by a resistor-ratio amplifier (gain 3.1, pmos input pair,
pmos output device into a grounded divider), so ``lpf`` is zero at zero
current and tracks the SAR string resistor.

Mirror ratio moved with current
-------------------------------

The first cut mirrored the branch current through a pmos diode and an nmos
diode. Their drain voltages differ from the copies by up to 0.2 V, and the
ratio from sink to branch moved from 9.8 at 30 µA to 7.1 at 420 µA. Two small
amplifiers now hold the branch drain and the mirror drain at the sink drain
voltage. The ratio stays within 8.07 to 7.98 from 20 µA to 420 µA at typical.

Slope window missed
-------------------

The slope window (0.38 LSB/µA minimum, 300 µA inside 120 LSB) leaves 5 % for
every error together. The readout amplifier offset moves by about 2 mV over its
input range, which lowers the slope below 40 µA (0.373 LSB/µA minimum at
typical). The SAR string current and the sink current come from different
mirrors of the reference, and their drain-induced barrier lowering differs by
corner, so the slope in LSB moves by 11 % at slow and 6 % at fast. At slow
300 µA reads 132 LSB and at fast the slope is 0.35 LSB/µA. The fix is a
string current that copies the nmos reference at a matched drain voltage, or
a readout gain set from the string current itself.

Miller zero in the integrator
-----------------------------

The two-stage integrator uses a Miller capacitor for more than 60 dB of DC
gain. With the full pair current folded onto the drive node, the Miller
feed-forward path gave a proportional loop gain above one, and the closed loop
did not roll off near 1 MHz. The folds now copy one eighth of each side, so the
capacitor is 7.5 pF and the right-half-plane zero sits about ten times above
the crossover (0.89 MHz at slow, 1.95 MHz at typical, no peaking at slow).

Integrator offset and gain at slow
----------------------------------

The folded pair has a systematic offset of about -7.8 mV at typical, because
the fold copies work at other drain voltages than the diode loads. The trim
nulls it near code -8, which leaves about 24 mV of range on that side. At slow
the residual at the sense inputs moves by 10.5 mV between 10 µA and 400 µA of
sink current, so a trim found at one current does not hold across the range.
A higher gain first stage (cascoded folds) is the fix.

Regulated mirror collapsed to zero current
------------------------------------------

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
