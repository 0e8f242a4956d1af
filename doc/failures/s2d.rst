S2D design failures
===================

Gain limited by the load drop
-----------------------------

The first stage used plain resistor loads and gave a gain of 1.78 at typical.
With only resistors, the gain is at most the pair's gm/I times the DC drop
across the load, and that drop is fixed by the output common mode. PMOS current
sources now carry about three quarters of the pair current. The resistors then
set the gain without setting the drop.

Output common mode outside 0.45 to 0.55 V
-----------------------------------------

Resistors to the supply alone put the output common mode at the supply minus a
drop that moves with ``rscale``. With the supply at 5 % and ``rscale`` at 20 %,
no drop fits 0.45 to 0.55 V at both the slow and the fast corner. Each output
now has a pull-up and a pull-down resistor that divide the supply to 0.79, and
the pull-down does not move the ratio when ``rscale`` changes. The output common
mode is 0.45 to 0.55 V at every corner over the whole input range.

Tail current following the input common mode
--------------------------------------------

The tail runs at 0.12 V, below its saturation voltage, so its current changes
from 420 to 550 uA at the slow corner as the input common mode goes from 0.30 to
0.40 V. In an earlier sizing with load sources biased from ``ibias`` alone, the
output common mode moved by 43 mV over that range. The load sources are now biased by a copy of
one side of the pair and its tail, at the same current density and driven from
the low-passed reference. The shift is now 21 mV at the slow corner.

Bandwidth measured with the source impedance
--------------------------------------------

The first bench took the bandwidth from the series test source, so the TIA
output impedance was counted in the stage response. It read 20.9 GHz at the
slow corner where the stage gives 30.8 GHz, and the stage was sized to 800 uA
and 0.89 mW at the fast corner. The bench now divides the differential output
by the voltage at the stage input. The stage was resized to 640 uA and takes
0.72 mW at the fast corner.
