SAR monitor DAC failures
========================

String source out of headroom
-----------------------------

A plain pmos source from ``pbias`` into the string has only 65 mV across it at
slow (0.6 V top at 0.665 V). It loses about 40 % of its current there. An
amplifier now drives the string source gate until tap 32 equals a replica
resistor of 32 segments fed by a ``pbias`` unit, so the source may work in
triode.

Top voltage across corners
--------------------------

The replica unit and the bias diode see different drain voltages at each
corner, and the nmos copy that feeds the bias diode does too. The string
current is therefore 9.4 µA at slow and 10.9 µA at fast instead of 10 µA, so
the top misses 0.6 V at slow and 0.4 V at fast by 7 to 10 %. The fix is a
replica whose drain is held at the bias diode voltage by a second small
amplifier, together with a bias copy at the reference drain voltage.

Full-scale step settling
------------------------

The string top is a current-source node. A full-scale code step charged the
switch tree from the top taps and the regulation loop took over 2 ns to
restore them. A 5 pF capacitor on the top holds it, and the full-scale step now
settles in about 0.5 ns.
