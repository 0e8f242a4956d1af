CTLE design failures
====================

Output common mode outside 0.45 to 0.55 V
-----------------------------------------

With plain resistor loads the output common mode is the supply minus the tail
current times a load that moves with ``rscale``. The tails hold their current at
every corner, so no load fits 0.45 to 0.55 V at both the slow and the fast
corner. PMOS sources now carry part of the load current, set by a common-mode
loop that compares the output common mode with 5/7 of the supply. The output
common mode is 0.46 V at slow, 0.50 V at typical and 0.53 V at fast.

Peak ratio limited by the tail output resistance
------------------------------------------------

The first sizing had 48 fins in each input device and 280 uA a side. The sources
sat at 0.16 V, the tails ran near triode with about 2.3 kohm of output
resistance, and that resistance shunted the degeneration. The peak over DC was
7 to 10 dB, and raising the degeneration resistor did not raise it. Each input
device now has 320 fins and each tail 560 uA, so the sources sit higher and the
peak over DC is 12.8 dB at slow with code 01 and 13.9 dB at typical.

Peak ratio at the lowest input common mode
------------------------------------------

This is not fixed. At the slow corner with the input common mode at 0.45 V, the
bottom of the range from ``s2d``, the tails are pushed back toward triode and the
peak over DC falls to 11.5 to 11.7 dB against 12 dB. At 0.475 V it is 12.6 to
13.0 dB. A cascode tail would raise the tail output resistance, but the lane allows it
only with a matching change in ``bias``.
