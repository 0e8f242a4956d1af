Lane bench failures
===================

Operating point of the closed offset loop
-----------------------------------------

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
---------------------------------------------

With the transistor TIA, S2D, CTLE and LA in place of their stand-ins the
lane made 30 errors in 128 bits with an eye of 0.90 UI and 368 mV. The chain
is 20 ps faster than the stand-ins, so the 0 degree clock sampled 34 ps after
the eye centre, outside the eye. The data now starts at 0.319 ns, which puts
both slicer clocks within 1 ps of the eye centre. The bench prints
``clk8_from_eye_centre_ps`` and ``clk8b_from_eye_centre_ps`` so that the phase
can be checked after every change of a block.

Stand-in flip-flop parameter
----------------------------

The stand-in demux flip-flop wrote its clock edge as ``{2*edge-1}`` inside a
B source. ngspice pastes the value without brackets, so ``1-{2*edge-1}*x``
became ``1-2*1-1*x`` and the track and hold had negative conductance, which
stopped the transient at 1.36 ns. The parameter is now bracketed.
