Bias mirror failures
====================

Unit current depends on drain voltage
-------------------------------------

An nmos_lvt fin at the bias gate voltage carries 9.0 µA at 0.15 V drain and
10.6 µA at 0.35 V at typical, because drain-induced barrier lowering is
strong below 0.3 V. The reference fin sits at 0.22 V drain through a series
resistor, so the error is split between both ends of the tail range. The pmos
line uses a plain diode, which matches the string replica in the SAR DAC but
gives 7.3 µA at 0.15 V and 9.7 µA at 0.35 V across a unit. A cascoded
reference, with every tail cascoded to match, would remove the spread.
