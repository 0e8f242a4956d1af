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
     - ``lane`` eye rows at slow (0.712 UI and 318.2 mV at the corner's wire load, ``make wire2x`` at
       commit 20b61fb);
       ``model`` sensitivity and timing margin rows at every corner (-22.27 dBm and 0.469 UI at slow,
       commit fc2367e).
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
     - ``benches/blocks/ctle_ac.sp`` at each code; ``model`` sensitivity at fast (-22.79 dBm at the
       trained code 11, commit fc2367e).
   * - 4
     - With the sink degenerated at the TIA input the ``lpf`` slope changes 3 times over corners, the search
       can stop three codes early, and ``lpf`` clips at 222 uA.
     - Breaks ``dcoc``
     - The integrator drives its own degenerated branch, mirrored into a plain sink, and ``lpf`` is the
       amplified degeneration voltage. The SAR string carries a mirrored reference current through the
       same resistor type.
     - ``benches/blocks/dcoc_transfer.sp`` (slope and code at 300 uA). The slope window is still missed
       (lowest slope 0.25 LSB/uA at slow and 0.34 to 0.35 LSB/uA elsewhere, 123.6 LSB at 300 uA at slow,
       commit 111bc4e) and stands in the pending list.
   * - 5
     - A 0.3 MHz crossover cannot settle a two-code step to a quarter LSB within the wait.
     - Costs margin and search time
     - Crossover 0.7 to 1 MHz at slow, settling counted from the code change with the supply.
     - ``benches/blocks/dcoc_step.sp``: closed-loop -3 dB point of 0.90 MHz at slow with no peaking
       (commit b223e3c) and at most 0.018 LSB left after the wait (commit 0e9eaf2), computed from its
       small-signal response and the supply's first-order settling.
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
     - ``logic`` bench with 1.0 and 2.0 uA of front-end noise and one limit. The search now sums four
       readings a code, each of four dithered conversions, and the ``model`` bench's 20 seeds stop within one code of M_opt at
       typical and slow and within two at fast (commit fc2367e).
   * - 9
     - After ``zero`` is released the loop drives the LA output to minus the integrator's own offset.
     - Closes the eye on a real die
     - Signed 6-bit trim on the ``dcoc`` integrator, trimmed first.
     - ``logic`` bench training order; ``offset`` bench, integrator offset after trim at most 1.27 mV
       over 20 seeds (sign-off run at commit 9def115, before the integrator's second stage changed).
   * - 10
     - Above -15 dBm ``lpf`` clips and the search climbs to 255 and flags a good link.
     - Wrong state at high power
     - A reading at the ``lpf`` ceiling counts as the limit.
     - ``logic`` bench at -12 dBm.

Second review
-------------

A second reading of the plan and the specification, with no simulation, gave five more cases. Each was
run on the shortest bench that shows it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - With 15 mV of threshold sigma on every device whatever its size, the TIA-to-replica and S2D offsets
       come to about 74 uA at the TIA input, and a sink-only loop cannot cancel an offset of the wrong
       sign. Read as 15 mV for one fin scaled by the square root of the fin count, the S2D offset is about
       2 mV (5.5 uA at the TIA input), which the 41.7 uA average covers.
     - Closes the eye on part of the dice if the first reading holds
     - Fixed by the front-end trim of the first-lane review (L1 below).
     - ``balance`` bench at every corner.
   * - 12
     - Shorting the LA outputs through a transmission gate leaves the last stage's driven offset across the
       gate, about 15 mV, and both slicers trim to it.
     - Breaks the slicer offset row on a real die
     - While ``zero`` is asserted the second LA tail and its load sources are switched off, and resistor
       dividers hold the shorted outputs at 5/7 of the supply, so no transistor current carries its
       mismatch across the short.
     - ``la_zero`` bench and its ``la_zero_residual`` row at every corner (75 mV of input offset, under
       0.06 mV left, commit d0bd352); ``balance`` bench, ``worst_zero_residual_mv`` with mismatch
       (0.069 mV at typical, commit 44a87fa, and 0.229 mV at slow, commit b223e3c). The fast corner's
       ``balance`` run on this LA is made only outside sign-off (0.045 mV).
   * - 13
     - A search started at the code it last found reads two codes above it before it can test it, and WAITs
       four codes past the limit.
     - Passes the limit
     - The search reads start - 4 and start - 2 first, so the start code itself is tested, and restarts
       eight codes lower if the start code already reaches the limit.
     - ``logic`` bench, start code 250 at -20 dBm.
   * - 14
     - Nothing in training selects the CTLE zero, and a bench that sets it from the known corner hides the
       wrong equalisation of slow and fast parts.
     - Costs sensitivity at slow and fast
     - The CTLE step of training (state 8, ``rx_ctle``) follows the search. It lowers the bias until the
       eye of the written code fits the slicer trim range, then counts PRBS checker errors on slicer A over
       512 words 16 trims above and 16 below the trained trim at each of the four codes and keeps the
       code with the fewest errors (registers TIMEOUT_CTLE and CTLE_ERRORS, CONTROL bit 3 keeps the
       written code). The model's block
       runs give the pulses at each code, and the model and the lane run at the trained code.
     - ``logic`` bench cases 15 (each corner against the model's expected errors) and 16 (a forced bias
       where 01 counts clearly more errors than the best code, and the keep bit), both passing at commit
       a1bf676; ``model`` figures ``ctle_errors_code0`` to ``3`` against ``ctle_eye_mv_code0`` to ``3``
       at every corner (commit fcba9f0). Most of the 20 seeds chose 11 at every corner (12, 15 and 15 of
       20), and at slow the chosen code's eye is 1.17 % below the highest. The counts of codes 10 and 11
       lie within about twice the root of their sum of each other, so seeds split between them, and the
       model's slicer noise is that of code 01 at every code. In the transistor lane the trained code is
       not always the widest: at slow code 11 gave 0.712 UI and 318.3 mV and the 2x run at 10 0.772 UI
       and 332.7 mV (``make wire2x`` at commit 8339cff), and at typical the earlier runs at commit 20b61fb
       gave 0.776 UI at 11 against 0.888 UI at 01. The step weighs the errors at a fixed threshold shift,
       which the model ties to the eye height, and not the width.
   * - 15
     - The handoff from the demux to the 2 GHz logic has no defined capture edge, so some of the eight bits
       can be captured a cycle late.
     - Scrambles the word
     - Every demux output is retimed to the rising 2 GHz edge, and ``rx_deser`` captures on the falling
       edge of its 2 GHz clock.
     - ``benches/blocks/demux_tran.sp`` (skew 3.1 ps at typical), the lane bench, which samples at the
       falling 2 GHz edge, and the ``logic`` bench's deserialiser case. The ``flow`` bench times the capture
       with the demux outputs' input delays of 38.2 to 68.0 ps after the 2 GHz source edge, which
       ``scripts/demux_delays.py`` takes from the ``clkbuf`` and ``demux`` decks at slow and fast
       (``flow/demux_delays.sdc``), at the slow and fast Liberty corners with a 5 % derate.

Review of the first lane
------------------------

The first lane was read as netlists and waveforms and run at its three corners, and its front end was run with
mismatch. Each finding below was fixed in the circuits, logic or benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - With 15 mV of threshold sigma on every front-end device and every trim at zero, about half of 20
       seeds left the sink pinned at zero and the LA output at -121 to -488 mV, two reached no operating
       point, and on two the readout amplifier's offset clamped ``lpf`` at zero.
     - Breaks the lane on about half the dice
     - Large matched devices split into parallel instances; ``fetrim``, a signed 7-bit resistor DAC on the
       replica input, set by the FRONT training step at the search's first code so that the reading ends
       within a step below FRONT_TARGET (6 LSB); ``lpf`` read as a current copy of the branch, zero at zero
       current.
     - ``balance`` bench at every corner (rows ``balance_seeds`` and ``balance_la_offset``); the ``logic``
       bench's case on the lowest seed's ``lpf`` transfer.
   * - L2
     - The lane ran at bias code 249, every trim zero and CTLE code 01 at every corner, codes that nothing
       found.
     - Hides training faults from the transistor rows
     - The lane bench runs the model's block runs and the RTL training on them at its corner first, and runs
       the transistor deck at the codes found.
     - ``lane`` at every corner prints the codes it ran at.
   * - L3
     - ``lpf`` followed the PRBS pattern by 2.5 mV peak to peak at slow, through the integrator's Miller path
       into the branch and the sink.
     - Adds pattern noise to the search
     - The integrator pair works behind 32 MHz input filters, the branch gate behind a 5.9 MHz filter and the
       sink gate behind a 20 MHz filter.
     - ``lane`` row ``lpf_ripple`` (at most 0.1 LSB) at every corner.
   * - L4
     - The noise deck held the ``dcoc`` sink as a capacitor, so its noise was missing from the model.
     - Sensitivity optimistic
     - The model's block runs take the noise with the ``dcoc`` in place at its operating current. That run
       found the sink mirror at 2.0 µA against 1.4 µA for the TIA and S2D, and the sink gate filter brought
       it to 0.57 µA at 100 µA (``benches/blocks/dcoc_sink_noise.sp``).
     - ``model`` bench, ``input_noise_ua`` at every corner (1.52 µA at typical, commit fc2367e).
   * - L5
     - No comparator converted ``lpf``, so the monitor's offset, kickback and settling never reached the model
       or the search.
     - The search's readings were unverified at transistor level
     - ``sarcmp`` (split pmos preamplifier, two more static gain stages, StrongARM, hold latch) placed
       with the string on ``lpf`` in the lane. ``rx_sar`` adds back the string's half-LSB base as well as
       the dither. The model's block runs measure the comparator's threshold and noise.
     - ``sar`` bench at every corner, converting through ``rx_sar`` in ``d_cosim`` with mismatch seeds on the
       comparator (worst offset 1.80 LSB at typical and 1.85 LSB at slow, commit 91e65bf; at fast one
       seed's staircase stops the solver).

Review of the second landing
----------------------------

The second landing was run from a clean clone, its waveform at typical was read, its own model was swept
over bias codes, its training harness was run at its limits, and the RTL, model and benches were read for
faults between the parts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The model's sensitivity is best at code 255 at every corner, three to four codes above the searched
       code, because the search is set for the front end's noise while the error rate follows the whole
       chain's noise at the slicer.
     - Misses up to 1 dB of sensitivity
     - The noise at the slicer is measured by block at each CTLE code, and the model takes it at the
       trained code. The bench sweeps codes 230 to 255 for the code of best sensitivity, and LIMIT is 30
       from the datasheet's rule for the noise at the slicer, held below the rule's 46 to 59 so that a
       limit stays in the code range down to about -23 dBm. The TIA's 17 fins and 530 Ω lowered the noise
       by 6 %; a pole after the CTLE was taken back. M_opt stays at codes 254.2 to 255.0
       (``model_mopt_range`` in ``signoff/pending``).
     - ``model`` in the sign-off run of commit aa23fd0: best code 255 at every corner, the worst seed at
       254, ``search_code_error`` 1, sensitivity -23.34, -23.18 and -22.72 dBm at the searched code, and
       the noise table by block of the datasheet (Model figures). Logic cases 1 to 3 and 19 judge the stop
       against the M_opt of the noise at the slicer.
   * - S2
     - ``rx_sar`` summed four codes of 127 and 5 in 9 bits, so a reading above the string's top tap wrapped
       to 1, and the search waited with more current to sink than the sink's range, locked with no flag.
     - Passes the limit at high power
     - The reading saturates at 511 when a conversion decides the top code, so the ceiling stops the
       climb, and STATUS bit 15 tells that the ceiling stopped the search.
     - ``logic`` case 20 (``case20_sar_top``, fast corner parameters, -13.2 and -12.8 dBm): on the RTL of
       commit 163421b it waited at code 249 with 427 µA to sink, and after the fix at codes 246 and 245
       with 326 and 329 µA and the flag set. The ``sar_reading_wraps`` fault undoes the fix.
   * - S3
     - After reset a front end more negative than the code-0 photocurrent holds the loop at its low rail,
       where the zeroed integrator needs 180 to 310 mV µs of net offset before ``lpf`` lifts off zero. No
       trial read a rising drift and TRIM_DCOC ended at +31 with no flag.
     - Closes part of the eye on some dice, with no flag
     - The lane model starts the zeroed integrator where the loop left it, down to its low rail
       (``benches/blocks/dcoc_lift.sp`` at each corner). The ``dcoc`` trim drives ``lpf`` to mid-scale at an
       end code before each trial, within a 200 µs time-out.
     - ``logic`` case 21 (``case21_reset_start``) from the rail on the worst balance seed's transfer: +31
       against 21 (11.0 mV left) on the RTL of commit 163421b, 21 (0.00 mV left) after the fix.
   * - S4
     - The timing margin at -17 dBm scales a 5 µA pulse to six times the largest drive of any transistor
       run.
     - The figure has no support at its own amplitude
     - The model bench runs the search again at -17 dBm, and takes the timing margin on CTLE pulses run
       at the -17 dBm levels (105 to 490 µA at the pad) at the lowest and highest codes found there, and
       the sensitivity on a pulse run within 0.5 dB of its own result. The ``lane_margin`` bench runs the
       transistor lane at the -17 dBm levels at the code that the search finds there.
     - ``model`` in the sign-off run of commit aa23fd0: 0.688, 0.625 and 0.672 UI at codes 252 to 253,
       with the CTLE peak within 6 % of its small-signal peak; ``lane_margin`` at every corner in the
       same run (Datasheet, Lane at -17 dBm).
   * - S5
     - The CTLE step counted errors whether or not the checker was locked, so with the checker off or on a
       pattern it did not follow every count saturated, the tie kept the written code and training ended
       locked with no flag.
     - A step that measured nothing reported success
     - ``rx_ctle`` counts only while the checker is locked and ends at the first count if it never locks.
       When every code saturates it keeps the written code and sets STATUS bit 14, and training ends locked
       with the flag raised.
     - ``logic`` cases 17 (``case17_ctle_checker_off``) and 18 (``case18_ctle_foreign_pattern``, PRBS31
       checker on PRBS7 data): on the RTL of commit 163421b every count was 255 and no flag was raised,
       after the fix the flag is set and CTLE_ZERO keeps its written 2.
   * - S6
     - Leaving forced-bias mode while locked drove the bias to the search's stale code with STATUS still
       locked.
     - Wrong state, link lost with no flag
     - Leaving forced mode during the CTLE step or after lock starts the search again from START_CODE and
       clears locked until it waits again. Entering it stops the search at once and moves the bias to
       FORCED_CODE.
     - ``logic`` case 19 (``case19_forced_mode_exit``): on the RTL of commit 163421b the bias went to code 0
       still locked and no search started, after the fix the search restarts at START_CODE minus 4 and locks
       again at 252.
   * - S7
     - No transistor lane run is a die.
     - Die-level faults between trims stay unseen
     - A die is one set of draws, each lane instance its own copy of its block (``rxlane/die.py``), so the
       trim searches' decks place the same transistors as the lane. A subcircuit that a block places, such as
       a demux latch, is copied for each instance path with its own draws. The lane bench with ``LANE_DIE``
       runs the front end's and the slicers' searches on the die's own copies and then the lane at those trims.
     - ``make dice`` at typical on commit 054c4a8: dice 9, 4, 19 and 10
       (largest LA offset after training, largest untrimmed slicer offset, largest slicer code, largest
       integrator offset of ``make dice_survey`` over dice 1 to 20) each 0 errors in 128 bits, eyes 287.6 to
       425.2 mV against 457.2 mV matched (Datasheet, Dice). The model overstates dice 9 and 4 by 31.2 and
       54.8 % (``die_model_agreement`` in ``signoff/pending``).
   * - S8
     - One LIMIT cannot follow a lane whose noise differs from the bench's, because M_opt moves as
       i_n^(2/3) while the stop code stays.
     - A user cannot set the limit for another APD or front end
     - The datasheet gives the rule (the second difference at the M_opt code of the lane's noise,
       ``model.lpf.search_limit``) and its register value at each corner.
     - ``logic`` case 22 (``case22_limit_rule``): LIMIT 6 and 26 for 1.0 and 2.5 µA stop at codes 249 and
       254 against M_opt codes 248.4 and 253.1.
   * - S9
     - The offset loop's bandwidth, the data path's low cut-off, runs from 0.90 to 12.46 MHz over the
       corners, with peaking at two crossings.
     - Margin on long runs at fast
     - The integrator's second stage runs from a constant-gm bias, so its nulling resistor tracks its
       1/gm, and the filters in the loop lie 16 times or more above it (Design failures, Loop bandwidth
       over the corners). The lane bench takes a PRBS31 stretch with the sequence's 31 ones and 28 zeros
       (``make lane31``), and the model passes the loop's high-pass.
     - ``dcoc_step`` at commit c84aafb (project rows ``dcoc_bandwidth`` and ``dcoc_peaking``): 0.712 to
       2.470 MHz at 121 µA over the three corners and four crossings with no peaking. ``make lane31`` on a
       clean clone of commit c84aafb: 0 errors in 128 bits at fast and slow. At 300 µA the loop reaches 3.24 MHz at fast, outside the window
       (``review_offset_loop_bandwidth`` in ``signoff/pending``).

Review of the third landing
---------------------------

The third landing was run from a clean clone with an empty HOME on 8 cores and pinned to two CPUs, the
flow bench and one lane deck were run alone, and the logic was read for faults at limits, error paths and
mode changes. Each training case below was run first on the RTL as it landed, where it failed, and then on
the repaired RTL.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - ``rx_ctle`` added a code's lower count to its upper count in 16 bits, so an unlocked word (0xFFE0)
       and 40 errors summed to 8, and the step chose the worst code with no flag.
     - Wrong CTLE code, no flag
     - The counts are summed in 17 bits, so a code that lost lock or counted over 255 errors saturates.
     - ``logic`` case 23 (``case23_ctle_unlocked_word``): counts 8, 20, 20, 20 and code 00 chosen on the
       landed RTL, 255, 20, 20, 20 and the written code kept after the fix (commit cc22dbe).
   * - T2
     - A training restart during a trim left ``rx_trim`` finishing its old plan, whose result was loaded
       into TRIM_DCOC, and a restart during the search left the search stepping the bias through the trims.
     - Wrong trim, no flag
     - ``rx_trim`` takes a start in any state and ahead of an abort, and a start of training stops the
       search and the CTLE step.
     - ``logic`` case 24 (``case24_restart_during_trims``): TRIM_DCOC 8 and 0 against -7, and the bias
       stepping during the trims, on the landed RTL. After the fix every restart ends with the trims of an
       uninterrupted training (commit cc22dbe).
   * - T3
     - The search's flags survived a new training, so a forced training with the keep bit after a search
       time-out ended locked with STATUS bit 5 set.
     - STATUS reports an earlier training
     - Every step's flags clear when training starts.
     - ``logic`` case 25 (``case25_flags_of_last_training``): bit 5 set on the landed RTL, no flag after the
       fix (commit cc22dbe).
   * - T4
     - From a search base of 4, a ceiling met at the second reading stepped to code -1, and the search
       waited at bias code 255 with the ceiling flag.
     - Highest APD bias at high power
     - The search waits at its first code when the ceiling comes at the second, and no step goes below 0.
     - ``logic`` case 26 (``case26_ceiling_at_second_reading``): codes 2 and 255 on the landed RTL, a wait
       at code 0 with STATUS bit 15 after the fix (commit cc22dbe).
   * - T5
     - The lane, model and logic benches shared block runs and one Verilator build through a store keyed
       by a hash of their inputs.
     - A bench's figure could come from another bench's run
     - The store and its test are gone, and every job makes its block runs and its build in its own run
       folder (commit 2931c24).
     - The sign-off run of the two-core ``.ci/run`` below, whose lane, model and logic run folders each
       hold their own block runs and build.
   * - T6
     - CI pinned to two CPUs took 119.6 minutes, 27 seconds inside its limit.
     - Risks every landing on a 2-core machine
     - Flip-flops of drive x1 in the flow, a looser truncation error tolerance in the lane deck, SAR offsets
       by single decisions in place of staircases (Design failures, "Sign-off run on two cores").
     - ``.ci/run`` of a clean clone of commit 74793bd pinned to two CPUs: 51:19 and 100 CPU minutes, SIGNOFF
       OPEN with all four faults caught.

Review of the fourth landing
----------------------------

The fourth landing (commit 8f51402) was read for faults between the model and the logic. The model findings
were shown on the project's own block runs and corner parameters, the logic findings on short benches
around the landed RTL. Each logic case below was run first on the RTL as it landed, where it failed, and
then on the repaired RTL, in the logic bench at the typical corner parameters. The model runs are model
bench runs of commit e525efc (``signoff sim signoff/lane.toml model --corner CORNER``) unless named
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The shot noise was counted in 8 GHz at the midband gain, beside circuit noise integrated through the
       boosted chain, so the model's sensitivity was 0.8 to 3.3 dB better than the lane's.
     - Sensitivity row met by a model fault
     - Each CTLE code's shot-noise bandwidth comes from the noise runs of the block runs (white current at
       the pad through the APD pole and the chain, over the midband gain squared) and is used in the rated
       link, the lane model of the logic bench and the search limit rule.
     - ``tests/test_noise_blocks.py`` (a single pole gives π/2 times its pole, a flat chain with the APD
       pole gives the pole's); ``model`` prints ``shot_bandwidth_ghz``: 13.7, 7.2 and 11.6 GHz at typical, slow and fast at the trained codes 01, 00 and 01 at typical, slow and fast
       at the trained code.
   * - U2
     - The rated pulse was stepped up from the zero level only, while the falling pulse at the -17 dBm
       levels peaks 10 to 18 % below the small-signal pulse.
     - Sensitivity and margin optimistic by 0.2 to 0.5 dB
     - Screening runs build each bit from the step of its own edge, and the worst pair's sensitivity and
       margin come from the pattern itself run at its own levels through the front end.
     - ``tests/test_model_rated.py`` (edge wave of a linear chain equals its pulse pattern, a slow falling
       edge lifts the zeros after it); ``model`` prints the rising and falling peaks of every step run.
   * - U3
     - The bench quoted the worst seed's bias code at the CTLE code that most seeds chose.
     - Worst die not quoted
     - Every pair of searched bias code and trained CTLE code among the 20 seeds is screened at -20 and
       -17 dBm, and the worst pair is run as the pattern.
     - ``model`` prints ``sensitivity_code``, ``sensitivity_ctle_code``, ``margin_code``,
       ``margin_ctle_code`` and the number of pairs: 2, 4 and 1 pairs at -20 dBm and 2, 5 and 2 at -17 dBm at typical, slow and fast.
   * - U4
     - The noise run stopped at 16 GHz while the LA and the slicer's aperture pass noise to 30 to 43 GHz.
     - Noise at the slicer low by 4 to 19 %
     - The noise is run to 100 GHz, integrated to where the chain is 20 dB down with the slicer's aperture
       as a sinc² weight, and the pulse passes the same aperture. The front-end noise row keeps its own
       definition (TIA and S2D to 16 GHz).
     - ``tests/test_noise_blocks.py`` (aperture weight, stop of a single pole, weighted known answer);
       ``model`` prints ``noise_stop_ghz`` and ``aperture_ps``: 36.1, 27.6 and 44.9 GHz, 13.7, 16.9 and 11.6 ps.
   * - U1 to U4
     - On the corrected model the landed design missed the sensitivity and timing rows: -13.24 and
       -14.51 dBm, 0.281 and 0 UI at typical and fast, at codes 254 and CTLE 11.
     - Misses the sensitivity and timing rows
     - A pole near 12 GHz on the CTLE outputs, a CTLE step that takes the least boost whose count is within
       reach of the fewest, and a bias range whose top code gives M = 98.3, with LIMIT 17 (Design failures,
       "Sensitivity with the shot noise through the chain", three attempts).
     - ``model`` sensitivity and timing rows: -20.79, -20.96 and -21.60 dBm at the worst pairs (251, 01), (250, 01) and (251, 01), and 0.500, 0.344 and 0.594 UI at (249, 01), (249, 10) and (249, 01), at typical, slow and fast.
   * - U5
     - Only a ceiling at the search's first reading restarted it lower. At -14 dBm and LIMIT 6 the search
       waited at 247 with the ceiling flag from START_CODE 249, whose reading was at the ceiling. At
       -16 dBm from 252 it waited at 251, because the start code's second difference, far above the
       limit, was passed over at the ceiling.
     - Passes the limit
     - A reading at the ceiling, or a limit at the start code, met before the search has climbed from its
       start restarts it eight codes lower. Below a START_CODE of 12 it waits at a code that read under
       the ceiling, so case 26 still waits at code 0 with the flag.
     - ``logic`` case 27 (``case27_high_start``, without SAR noise): 247 and 251 on the landed RTL against
       242 and 244 from START_CODE 128; after the fix (commit b7dd68b) and on the bias range of commit
       e525efc, 240 and 243 from the high starts and from 128 alike.
   * - U6
     - Switching CONTROL from PRBS31 to PRBS7 in a cycle whose next word has bits 31 to 25 at zero, about
       one switch in 128, left the generator at all zeros, a fixed point of both polynomials, until reset.
     - Generator hangs, no flag
     - The generator loads all ones in place of a zero word.
     - ``logic`` case 28 (``case28_prbs_switch_to_zero``): 1000 zero words of 1000 on PRBS7, and 1000 of
       1000 on PRBS31 after it, on the landed RTL, none after the fix (commit b7dd68b).
   * - U7
     - LIMIT and CEILING were read live. At -20 dBm from START_CODE 236 with LIMIT 30, LIMIT 6 written as
       the one-code climb began at code 249 gave a wait at 252, and a CEILING under that code's reading a
       wait at 248 with the ceiling flag, where LIMIT 30 alone stops at 254.
     - Passes the limit in force
     - The search takes LIMIT and CEILING when it starts (Datasheet, Training).
     - ``logic`` case 29 (``case29_limit_written_in_search``): 252 and 248 on the landed RTL; after the fix
       (commit b7dd68b) and with LIMIT 17 (commit e525efc), both writes at code 245 leave the stop at 251,
       the model's first code at LIMIT 17.
   * - U8
     - The nominal search stopped at 254, one code below the top. With V_BR at 10.05 and 10.1 V (typical
       parameters, -20 dBm) it read up to codes 255 and 254 and parked at 128 (gain 1.9) with the no-limit
       flag.
     - The lane loses its sensitivity on an APD a little off nominal (flagged)
     - With no limit in the range the search parks at the highest code that it read under the ceiling,
       with the no-limit flag (commit b7dd68b). The bias range moved up and LIMIT 17 put the nominal stop
       at 250 or 251, four or five codes below the top, at every corner (commit e525efc).
     - ``logic`` case 30 (``case30_no_headroom``): 128 at both on the landed RTL; at commit e525efc a wait at
       253 and 255 against the best codes in range 254.2 and 255.0; case 5 (V_BR 10.8 V) holds 254 with
       the flag; ``model`` ``searched_code`` and ``best_code_headroom``: worst seeds at 251, 250 and 251, best codes 251, 252 and 252.

The datasheet said that STATUS bit 14 (CTLE step unmeasured) clears when forced mode is entered, while
entering forced mode after lock leaves it set. The lane keeps the unmeasured CTLE code then, so the flag
stays, and the datasheet now says so. Case 19 checks it.
