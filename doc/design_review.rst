Design review
=============

The plan of the lane was read against its requirement before design work began, and every finding below was
fixed in the plan. This table keeps each finding with the test or run that covers it in this project. A
finding whose test belongs to a part that is not built yet is marked pending, and the part is listed in
``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With every block at its first bandwidth (TIA 6 GHz, S2D and LA 12 GHz, CTLE zero 3.5 GHz) the
       worst-pattern eye at the slow corner is 31 to 49 mV, under the 60 mV row, because the old 120 mV
       figure was a DC gain product.
     - Blocks the eye, sensitivity and timing margin rows
     - TIA at least 8 GHz with its real input, S2D and each LA stage at least 20 GHz, chain gain at least
       3.5 kOhm, swing plan written as a pulse-response eye.
     - ``lane`` eye rows (typical now, slow pending with the corners); ``model`` rows pending with the model.
   * - 2
     - A CTLE zero at 3.5 GHz gives at most 7.9 dB at 8 GHz, and 4.7 to 5.8 dB with its poles.
     - Breaks the CTLE
     - Zero at 1.5 to 2.5 GHz, DC-to-HF ratio 12 to 14 dB, first pole at least 12 GHz, load pole at least
       30 GHz.
     - ``benches/blocks/ctle_ac.sp`` at each setting; the ``lane`` eye.
   * - 3
     - The RC zero moves 2.25 times between slow and fast while the APD pole stays.
     - Costs about 2 dB of sensitivity at fast
     - Two-bit switched capacitor for the zero, set from a register.
     - ``benches/blocks/ctle_ac.sp`` at each code; ``model`` sensitivity at fast pending with the model.
   * - 4
     - With the sink degenerated at the TIA input the ``lpf`` slope changes 3 times over corners, the search
       can stop three codes early, and ``lpf`` clips at 222 uA.
     - Breaks ``dcoc``
     - ``lpf`` drives its own degenerated branch mirrored into a plain sink, and the SAR string carries a
       mirrored reference current through the same resistor type.
     - ``benches/blocks/dcoc_transfer.sp`` (slope and code at 300 uA).
   * - 5
     - A 0.3 MHz crossover cannot settle a two-code step to a quarter LSB within the wait.
     - Costs margin and search time
     - Crossover 0.7 to 1 MHz at slow, settling counted from the code change with the supply.
     - Pending: a ``dcoc`` step bench with the supply's response.
   * - 6
     - With no limit in range the code wraps from 254 to 0 and the search WAITs at M = 1.17 with no flag.
     - Wrong state
     - Nine-bit code arithmetic, park at the start code with the no-limit flag, separate time-out.
     - ``logic`` bench, no-limit and time-out cases.
   * - 7
     - Two-code steps from an even start never read odd codes, so the search passes the limit.
     - Misses the search rows
     - Step down to c0 - 3 and climb one code at a time with two-code differences.
     - ``logic`` bench at -22, -20 and -17 dBm.
   * - 8
     - Four identical conversions keep the quantisation, so no single limit serves two corners.
     - Blocks the search rows
     - Dither the four conversions by quarter LSBs.
     - ``logic`` bench with 1.0 and 2.0 uA of front-end noise and one limit.
   * - 9
     - After ``zero`` is released the loop drives the LA output to minus the integrator's own offset.
     - Closes the eye on a real die
     - Signed 6-bit trim on the ``dcoc`` integrator, trimmed first.
     - ``logic`` bench training order; the ``offset`` bench is pending.
   * - 10
     - Above -15 dBm ``lpf`` clips and the search climbs to 255 and flags a good link.
     - Wrong state at high power
     - A reading at the ``lpf`` ceiling counts as the limit.
     - ``logic`` bench at -12 dBm.
