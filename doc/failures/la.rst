LA design failures
==================

Output common mode outside 0.45 to 0.55 V
-----------------------------------------

Resistor loads with fixed tail currents put the output common mode outside 0.45
to 0.55 V at the slow or the fast corner, because the loads follow ``rscale``.
Each stage now takes part of its load current from PMOS sources set by a
common-mode loop against 5/7 of the supply. The output common mode is 0.47 V at
slow, 0.50 V at typical and 0.52 V at fast.

First stage bandwidth
---------------------

With 96 fins in each second-stage input device, the Miller capacitance of that
pair held the first stage to 17 GHz at typical. The second pair now has 64 fins
and the first stage reaches 26 GHz at typical and 31 GHz at slow.

Residual offset of the output short
-----------------------------------

A transmission gate across the outputs alone leaves the last stage's own
differential drive across the gate's resistance, about 15 mV for 230 mV of drive
through 30 ohm. While ``zero`` is asserted the second tail is now switched off
and two matched sinks from ``ibias`` hold the outputs at the working common mode.
With 75 mV of differential DC at the input the residual is below 0.06 mV at
every corner.

Common mode while zeroing at slow
---------------------------------

The zeroing sinks first matched the nominal 1 mA of the second tail. At slow the
tail delivers only about 690 uA, because its drain sits at 0.11 V, so the sinks
pulled harder than the tail and the PMOS sources ran out of range. The common
mode fell to 0.446 V. The sinks now carry 700 uA in total, the common-mode loop
trims the rest, and the common mode while zeroing is 0.47 V at slow.
