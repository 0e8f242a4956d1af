TIA design failures
===================

Bandwidth short at the slow corner
----------------------------------

The first sizing used 160 fins in each inverter device and a 470 ohm feedback
resistor. At the slow corner it gave 469 ohm and 6.2 GHz, below the 8 GHz of
the specification. The feedback resistor loads the inverter output, so the loop
gain was only about 5. The inverter now has 256 fins a device, the feedback
resistor is 400 ohm and a 20 fF capacitor at the output places the second pole
for a flat response. The slow corner now gives 415 ohm and 9.8 GHz with no
peaking.

Transimpedance low at the fast corner
-------------------------------------

The transimpedance is 288 ohm at the fast corner, below the 350 ohm that the
specification sets at the slow corner, because the feedback resistor follows
``rscale`` down to 0.8. This is not fixed. Raising the resistor until the fast
corner reaches 350 ohm would leave the slow bandwidth at about 8.0 GHz with no
margin. A higher loop gain would need more inverter current, and the fast
corner already draws 1.41 mW of the 1.5 mW allowed.
