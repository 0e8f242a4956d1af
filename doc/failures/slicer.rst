Slicer design failures
======================

Hysteresis from the SR latch load
---------------------------------

With the NAND SR latch on the regenerating nodes, a slow differential ramp
flipped the output at +18 mV going up and at -18 mV going down at typical. The
gate capacitance of the latch inputs depends on the state held, so the previous
decision unbalanced the nodes. Each regenerating node now drives its own
inverter, which sees the same state at every precharge, and the NOR latch sits
behind them. The hysteresis fell below the 1 mV resolution of the ramp.

Trim step too coarse with switched capacitors
---------------------------------------------

Capacitors switched onto the pair drains moved the threshold by about 240 mV
per fF near zero, so a 3 mV step needs about 12 aF. One minimum switch and the
0.15 fF wire estimate on its floating terminal already gave about 11 mV, and
the one-sided curve compressed by a factor of about 2.8 over the range. The trim
now moves nMOS varactors between the two pair drains: each bit loads one side
and unloads the other by the same fin count, so the total load stays constant
and the threshold is linear in the code. Code zero is centred by one fixed fin.

Varactor terminals bounced by kickback
--------------------------------------

With minimum inverters driving the varactor terminals, code zero sat at +20 mV
and the range was only ±35 mV. The pair drains swing by the full supply each
clock and pulled the 32-fin terminal through the inverter's on resistance. The
drivers now scale with the weight they hold (1 to 16 fins), which put code zero
within 0.3 mV and restored the range.

Decision slowed by a common dip of both nodes
---------------------------------------------

At 1 mV both regenerating nodes fall together to about 0.4 V before they part.
The output path then waited for the losing node to recover, and the output
settled 63 ps after the clock at typical. The set and reset inverters now have a
low trip point, the latch outputs are buffered by NOR stages that fall straight
from the opposite input, and the typical figure is 42 ps.

Resolve time over its budget
----------------------------

The specification's 40 ps for a 1 mV input is not met: the slicer bench gives
42 ps at typical and 55 ps at the slow corner. The trim varactors (64 fins on
each pair drain) set most of the pair drain capacitance, and the first phase of
the decision takes about 20 ps at typical. A shorter resolve time needs either a
smaller trim range or a trim element that does not load the pair drains.

Trim step and range across corners
-----------------------------------

The varactor trim moves the threshold in proportion to the input pair's current
over its transconductance, which rises from the slow to the fast corner. The
mean step is 2.41 mV at slow, 2.74 mV at typical and about 3.1 mV at fast, and
the steps grow by about 10 % toward both ends of the code range. So the range at
slow (±74 mV) falls short of the specification's ±90 mV while the largest step
at typical (3.1 mV, at the ends, measured to ±0.45 mV) and at fast exceeds
3 mV. No single unit size meets both. A step that tracks the corner less needs a
trim referred to a voltage, for example a small auxiliary pair driven from a
resistor ladder.
