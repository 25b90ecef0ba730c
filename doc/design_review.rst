.. ============================================================================
.. design_review.rst  faults found in the plan and where they are covered
.. ============================================================================

Design review
=============

Faults found in the plan before design work are listed below, each with the
case that showed it. The tables give the fix that is now in the design and
the test or run that covers it. Every part that carries a test now exists.
A row that its test shows unmet is called pending and is listed in
``signoff/pending`` with its figure.

1. Review of the plan
---------------------

The faults of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Trim codes for the offset row came from a model without mismatch, so a
       seed with 50 mV of raw offset kept it.
     - high
     - The offset bench measures each slicer's raw offset through the front
       end with cal_en set, loads it into the model, lets the RTL trim against
       it, and simulates the same seed with those codes.
     - Logic bench, trim_loaded_offsets (four unequal offsets loaded in the
       model, each trimmed within one code); residual_offset and raw_offset
       from the offset bench's eight seeds at every corner.
   * - R2
     - A switch across the pads left about 45 mV of PRBS from a transmitting
       partner, so the trim stopped anywhere.
     - high
     - cal_en opens series switches between the termination taps and the CTLE
       and ties the CTLE inputs to vcm.
     - Frontend bench, isolation_db.
   * - R3
     - The tap-1 loop took 89 ps against 83.3 ps at the slow corners.
     - high
     - q and qb drive only the far tap-1 pair, a buffered copy drives tap 2
       and the deserialiser, SLVT latch devices.
     - Lane bench, latch_delay_ps at every corner with tap-1 settling from
       the tb_summer deck; prbs7 and eye rows at ss_hot and ss_cold.
   * - R4
     - The CTLE gate fell to 0.21 V at ss_cold with the full pad swing.
     - medium
     - CTLE input from the midpoints of 25 + 25 ohm legs, LVT or SLVT pair.
     - Frontend bench, compression_db; model_eye_agreement.
   * - R5
     - The auxiliary DAC range of 189 mV could not reach a 200 mV main cursor
       plus trim.
     - medium
     - 8-bit DAC at 3 mV a step (381 mV), main cursor 60 to 150 mV at the
       summer output.
     - Blocks bench prints the DAC step; adaptation row at every corner
       (met at tt, the slow corners stop in the slicer characterisation).
   * - R6
     - Nothing found the auxiliary data-phase code before SS-LMS.
     - medium
     - Phase alignment state before SS-LMS; the blocks step measures each
       interpolator code's phase.
     - Logic bench, bring_up_to_ready and error_pairing on the model with the
       measured phase table; the lane runs at the code that the align state
       found.
   * - R7
     - Bits retimed on I raced the divided clocks.
     - medium
     - Every bit launched on I passes an IB stage; equal, fixed latency.
     - err_slips in the lane at every corner and with doubled wires.
   * - R8
     - A retiming edge chosen by pi code[5] failed at ss.
     - medium
     - The auxiliary bit is retimed first on the quadrature edge farthest from
       its decision, chosen by sel.
     - Lane bench chooses sel from the measured decision time; the blocks
       bench runs both transistor deserialisers at all 64 interpolator codes
       with the logic's sel and shift (aux_pairing_all_codes, every corner).
   * - R9
     - Auxiliary slicer kickback reached the data slicer at some codes.
     - medium
     - Kickback held under 5 mV at every interpolator code by the
       StrongARM's own isolation, with no preamplifier.
     - The kickback bench (summer-driven, all 64 codes in one transient,
       against a copy with the auxiliary clock held) and its locked row
       kickback at every corner.
   * - R10
     - A tap pinned at its rail read as trained.
     - medium
     - SS-LMS ends only on reversals within two codes and no code at a rail.
     - Logic bench, tap_at_rail (flagged adapt_fail, never ready); the planted
       tap-2 polarity fault against the adaptation row.
   * - R11
     - pi_steps_per_ui sat exactly on its limit.
     - medium
     - Forward steps around one whole measured turn, over 2 UI.
     - pi_steps_per_ui and pi_reversals from the pi bench at every corner,
       and the planted quadrant swap against pi_reversals.
   * - R12
     - The CI time left out block characterisation and fault reruns.
     - medium
     - Short benches of their own for the front end and the interpolator.
     - CI log run times, recorded in the datasheet.
   * - R13
     - The lane run was too short for 254 compared bits.
     - low
     - 48 settling bits after the first received bit, 254 compared bits and
       the deserialiser latency, about 357 UI.
     - prbs7_bits at every corner.

2. Second review of the plan
----------------------------

A second reading of the plan and the specification found the cases below.
Each is set against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the auxiliary decision 0.6 UI after its clock, a phase of +0.25 UI
       retimed the auxiliary bit on the next I edge, one path bit late, so an
       open eye read as 50% disagreement and alignment found a wrong centre.
     - medium
     - The deserialiser retimes the auxiliary bit on the edge that sel
       chooses and, for sel 2 and 3, through one more quadrature stage, so
       the auxiliary bit stays paired with the data bit of the same I edge
       for clock phases within about 61 ps of the data edge at D of 40 to
       85 ps. Beyond that the logic shifts the error stream by one path bit
       either way, from pi_code, pi_align and aux_phase_offset.
     - tb_deser at phases beside each sel boundary (schematic, every corner);
       logic bench, error_pairing with shifts of -1, 0 and +1; the blocks
       bench at all 64 codes on both transistor deserialisers with the
       logic's sel and shift (aux_pairing_all_codes, every corner).
   * - S2
     - The bit order of the words and the pairing of even and odd words were
       undefined, so the RTL and the lane bench could each pass in their own
       order.
     - medium
     - word[0] is the oldest bit, and the time order is e[0], o[0], e[1],
       o[1] and so on, for data and error words alike.
     - Lane bench, which compares the transistor words in that order with
       the bits sent and replays them through the RTL's PRBS7 checker
       (rtl_prbs7_errors).
   * - S3
     - The word transfer from the deserialiser to the logic had no timing
       contract, so a hold failure could pass every row.
     - medium
     - Words change on the falling edge of ck1g5 and are captured on its
       rising edge.
     - tb_deser (launch edge); ``make word-delays`` measures the word delays
       after the ck1g5 fall at the slow and fast corners, and the flow's
       constraints take them (flow slack rows).
   * - S4
     - err_slips passed with a dead auxiliary path, since it counts only
       error bits set on a sent zero.
     - medium
     - The lane bench also compares every error bit with the sign of the
       summer voltage minus the auxiliary threshold at its sampling instant
       (outside a 10 mV guard band), and reports whether both values occur.
     - Lane bench, err_disagreements and err_both_values.

3. Review of the first lane
---------------------------

The first lane was reviewed as built. The faults below were shown by a run,
a computed figure or a line of the code.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The bench transmitter launched 500 mVppd into a matched load against
       the model's 1000 mVppd, so the trained taps cancelled h1 and h2 twice
       over.
     - critical
     - One launch constant for the bench transmitter, the frontend bench and
       the model (plus or minus 0.5 V a side open circuit).
     - tests/test_launch.py (pad main cursor and long-run level within 2%,
       and the half launch caught); model_eye_agreement, err_agreement and
       err_both_values in the lane.
   * - L2
     - The StrongARM DAC bias was slew-limited and its idle bank parked, so
       the threshold took about 24 ns to settle at the slow corners.
     - high
     - One bias node for both unit banks (vbd, 50 fF, from a pmos_slvt whose
       current follows the input pair's gm), never parked. Each unit joins
       the tail through a sign switch of its own, so no idle unit shares
       charge with another, and the link model holds the measured shifts of
       the single-bit codes (slicer notes 3.10, model notes 1.4).
     - The slicer bench at every corner: slicer_code_settle (at most 1 ns)
       and slicer_powerup_settle (at most 2 ns), both project rows; the
       lane and blocks benches at ss_hot and ss_cold, whose slicer
       characterisation now completes.
   * - L3
     - The front end was modelled small-signal only, on decks biased and
       loaded unlike the lane.
     - high
     - A clockless transient pulse of the loaded front end at the chosen
       code, fitted at 32 phases a UI with its residual printed. The AC,
       tap and pulse decks carry both summers with their slicers, biased at
       the CTLE's output common mode.
     - model_eye_agreement at every corner in the lane bench;
       blocks.pulse_fit_residual_mv; tests/test_pulse_fit.py.
   * - L4
     - vbn settled after the first compared bit at power-up.
     - medium
     - A timed start-up in the bias cell charges vbn from a copy of about
       nine times iref and opens the filter resistor for about 1.3 ns, so
       vbn settles within 1.9 ns of the supply ramp at every corner. The
       lane settles for 24 bits again.
     - tb_bias at every corner; the project row bias_before_first_bit
       (lane.vbn_margin_ns at least 0) in the lane bench.
   * - L5
     - No device carried delvtrand, so no mismatch could be simulated.
     - medium
     - delvtrand on the summer and StrongARM input devices (subcircuit
       parameters dvtp and dvtn, 0 by default). The offset bench draws eight
       named seeds, and the lane and blocks benches run the die of the seeds
       ibis and juniper with the codes that the logic trained against its
       measured offsets.
     - slicer_mismatch (+12 mV on Ninp moves the threshold by -12.2 to
       -11.95 mV); residual_offset in the offset bench; the lane at every
       corner.
   * - L6
     - A CI run took about 100 minutes on eight cores.
     - high
     - The blocks bench measures only what the model takes: the phase table
       from a short clkbuf and pi deck at a 2 ps step, no tap-1 settling, the
       two fine slicer ramps and the other block decks side by side. The lane
       sends no spare UI and runs at a 2 ps maximum step. .ci/run prints its
       wall and CPU time.
     - The closing line of .ci/run, recorded in the datasheet.
   * - L7
     - Figures did not name the run that made them.
     - medium
     - Every figure in the README and the datasheet names its run and says
       model or schematic.
     - Reading at each review.
   * - L8
     - The measurements that feed the model had no tests.
     - medium
     - Known-answer tests on synthetic waveforms, with unequal values in both
       orders where a worst is picked.
     - tests/test_blocks_measures.py (tap weights, slicer ramps, tap-1
       settling), tests/test_blocks_phases.py (phase table, clock-buffer
       delay), tests/test_lane_measures.py (bit order, latch delay, vbn
       settling, error-bit pairing), tests/test_launch.py.
   * - L9
     - The auxiliary DAC step fell to 0.61 mV at ff_cold, so the error level
       plus a trim reached the rail.
     - high
     - A DAC whose unit current follows the input pair's gm, so the step
       over codes -40 to +40 holds within a factor of 1.19 over the corners
       (2.69 to 3.21 mV).
     - slicer_dac_step (2.4 to 3.6 mV) in the slicer bench;
       level_rail_margin (at least 10 codes) and adaptation in the blocks
       bench at every corner on the lane's die.

4. Review of the revised plan
-----------------------------

The plan was revised after the lane review and read again. The faults below
were worked through with numbers.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A bias that is never parked still charges from zero at power-up, about
       16 ns with both banks on one bias, while comparison starts at about
       5 ns.
     - high
     - The bias settles within 2 ns of the supply ramp at ss_cold.
     - slicer_powerup_settle in the slicer bench, which starts from a supply
       ramp at every corner (0.64 to 0.97 ns).
   * - P2
     - The trim ran with the auxiliary slicers away from the data instant, so
       their kickback in use was not trimmed out.
     - medium
     - A retrim state after adapt, with cal_en set, taps at zero, pi_code
       aligned and the auxiliary slicers at their trained levels, keeps the
       code of the two around the crossing that is nearer 50%.
     - Logic bench, retrim_at_trained_levels on the model; the offset
       bench's residual, measured with the auxiliary slicers at their
       trained levels, and offset.aux_to_data_mv_per_code, the data
       threshold's shift for a code of the auxiliary slicer, which stayed
       within 0.05 mV a code at every corner.
   * - P3
     - The CPU budget did not hold the benches of the plan.
     - medium
     - The blocks bench takes its phase table from a short clkbuf and pi deck;
       the offset bench runs every seed side by side in one deck.
     - The wall and CPU time printed by .ci/run. The offset bench runs its
       eight seeds side by side in one deck of summers and slicers, from the
       operating point.

5. Review of the corners
------------------------

The design was read again once the lane carried PRBS7 at every corner on a
mismatched die. The faults below were shown by a run or a line of the code.
The logic faults (M3 to M7) are repaired in the RTL, its bench and the
logic's OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The error-stream check compared the summer with the auxiliary level
       without the die's summer offset (+3.69 and -12.77 mV at tt), so the
       odd path's threshold was 69.8 mV where the check used 82.6 mV.
     - high
     - The level in the check includes each path's summer intercept on the
       die, read from the die's staircase decks.
     - A known-answer test with a non-zero summer offset in
       tests/test_lane_measures.py; err_agreement in the lane at every
       corner.
   * - M2
     - The residual offset row took its worst over the data slicers only,
       while the auxiliary slicers missed their levels by 16.5 to 28.6 mV.
     - high
     - residual_offset takes every data and auxiliary slicer at its trim
       code, and the auxiliary error at the trained level is printed as
       offset.aux_level_error_mv.
     - residual_offset and the project row aux_level_error (8 mV) in the
       offset bench at every corner. aux_level_error misses and is pending.
   * - M3
     - The eye scan used one raw level for both paths and added their
       counts, so the lane's die scanned 107 mV against about 155 mV.
     - high
     - Each auxiliary slicer scans at the level plus its own trim code, with
       a count for each path.
     - The logic bench's eye_scan case, with auxiliary offsets of +22.2 and
       +46.0 mV. On the earlier RTL it read 114.7 mV on both paths against
       the model's 150.4 mV (logic notes 3). The lane bench's scan of
       each path on the model against the transistor eye
       (scan_eye_agreement, 6.9% at tt in the sign-off run of 224a50e).
   * - M4
     - The SS-LMS update path was 55 cells and 2.4 ns against 1.33 ns at
       the slow library corner.
     - high
     - The shift select, look-ahead error bits and vote sums are registered
       ahead of the counters.
     - setup_slack_slow and setup_slack_fast in the flow bench.
   * - M5
     - Clock-tree synthesis ended with signal 11 on ck750 declared on the
       divider register's output, and the capture used the clock as data.
     - high
     - The generated clock is declared on a gate after the divider register,
       and no clock net is used as data.
     - The flow bench, which checks that the generated clock sits on a gate
       and not on a register, and route_violations.
   * - M6
     - The logic bench ran on block figures of the earlier DAC, with no DAC
       table, and its time-out branch was never run.
     - high
     - The figures are regenerated from a tt blocks run of the present DAC,
       with cases one code beyond the trim range and a forced time-out.
     - make logic-figures writes tests/cases/blocks_tt.json; the logic
       bench refuses figures without the DAC table, and its cases
       offset_beyond_trim_range and trim_timeout end flagged.
   * - M7
     - After a reset during adapt, run restarted at 1 with the model's fields
       at 0, and a late host write left the lane in align_fail.
     - medium
     - run resets to 0, and ctle_code and aux_phase_offset are written only
       in idle.
     - The logic bench's reset_during_adapt case, and the registers case,
       which writes both fields outside idle.
   * - M8
     - The slicer bench drove the StrongARM from 200 ohm, and reported
       1.13 mV of kick, where the lane hangs it on the summer's 1.9 kohm.
     - high
     - The slicer bench drives the StrongARM from a summer loaded as in the
       lane, at the corner's common mode, and prints the kick there.
     - slicer.kick_mv in the slicer bench; the kickback bench over all 64
       codes at every corner (kickback).
   * - M9
     - The DAC step was signed off at 0.5 V, while the summer gives 0.45 to
       0.58 V and the step there spread by a factor of 1.79 over the corners.
     - medium
     - The step is measured at each corner's summer output common mode.
     - slicer_dac_step at every corner, from the summer-driven bench. It
       misses at ss_hot, ss_cold and ff_cold and is pending.
   * - M10
     - The power-up settling measure counted a repeating pattern as settled,
       so a slicer that decided 001 over and over passed.
     - medium
     - The measure takes a single final value again. The idle bank's unit
       sources are reset to vdd while the clock is low, so every DAC node is
       set in every cycle (slicer notes, section 3.14).
     - slicer_code_settle (met at every corner) and slicer_powerup_settle
       at every corner. Power-up at code +127 still does not settle within
       the run, since the threshold follows the bias cell's vbn as it
       settles, and that row is pending.
   * - M11
     - vcm_ref had a time constant of 28.6 to 37.8 ns and sat at 0.10 V
       while the lane compared bits, so the termination drew a third of its
       current.
     - medium
     - A capacitor of 500 fF from vdd to vcm_ref makes the divider
       compensated (200 kohm x 500 fF = 500 kohm x 200 fF), so vcm_ref takes
       5/7 of vdd from the start of the supply ramp.
     - vcm_ref_settle in the frontend bench and vcm_before_first_bit in the
       lane at every corner.
   * - M12
     - vcm follows the transmitter's common mode, and the CTLE window of
       0.45 to 0.55 V held only because the bench transmitter sat at 0.5 V.
     - low
     - The transmitter's common-mode range is stated in the datasheet's
       interface from a sweep in the frontend bench.
     - frontend.tx_cm_min_v and frontend.tx_cm_max_v at every corner.
   * - M13
     - The code switches of the DAC do not scale with its units, so bit 0
       moves 1.3 steps and codes -3 and -4 fold.
     - low
     - Each bit's units and sign switches have 2^k fins and its code
       switch half as many (one fin for bits 0 and 1), so the DAC is
       monotonic over every code searched. Bits 0 and 1 still give 0.7 of a
       step, and the model takes the measured single-bit shifts.
     - The slicer bench's threshold search (slicer notes, section 3.14).
       The DAC was replaced by the trim pair of N1, whose DNL the row
       slicer_dac_near_zero holds to 0.5 step at every corner.
   * - M14
     - A CI run took 6107 s of the 7200 s allowed, with 1 ps slicer ramps
       repeated in every characterisation, the tap-2 fault rerunning the
       whole blocks bench, and bench clock edges printed to seven digits.
     - high
     - Source times at full precision, one threshold search a slicer, a
       cheaper fault rerun, no repeated operating points, one BLAS thread a
       process, and the doubled-wire rows at one slow corner in CI with
       make wires for both.
     - The wall and CPU time printed by .ci/run, and the table of CPU
       seconds a bench in the datasheet.

6. Review of the release candidate
----------------------------------

The circuits and benches, the logic and flow, and the model and channel
were read again at the release candidate, with short decks at tt and one
operating point at ss_hot. The channel agreed with textbook dielectric and
conductor losses and with an FFT of its S21. Findings N1 to N3 and N10 are
repaired in the cells and benches. N4 to N9 are not repaired yet and stand
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Each DAC bit was a code switch from the integration node to a unit
       whose node charged to about 0.6 V while clk was low, so codes +8 and
       +16 referred to 5.0 and 12.1 mV at 10% output droop against 31 and
       61 mV from the bench. The step followed the summer's common mode by
       a factor of 2.86, bits 0 and 1 gave 0.7 of a step, and codes from 16
       up added to less than their bits.
     - high
     - A 4-fin trim pair in parallel with the input pair on the same tail,
       its gates on two resistor legs from vdd that share a constant
       current, steered by the code in cascoded binary units referenced to
       vbn (slicer notes, sections 1.1 and 3.15). The link model reads the
       measured threshold table (model notes).
     - slicer_dac_step, slicer_code_settle, slicer_dac_near_zero and
       slicer_powerup_settle in the slicer bench at every corner, and
       aux_level_error in the offset bench. Pending: slicer_powerup_settle
       (code +127 follows vbn after the supply ramp).
   * - N2
     - The kickback bench held the auxiliary slicer at code +25, while at
       code -3, where a scan passes the data threshold, the kick reached
       4.25 mV at ss_cold. The level was set by sources in series at the
       summer output, so the summer never carried it.
     - medium
     - The kickback figure is the worst over auxiliary codes at the data
       threshold, at the trained level and at both ends of the scan, at
       every interpolator code, with the level driven through the summer's
       input (kickback notes).
     - kickback at every corner.
   * - N3
     - The summer headroom deck set the input to zero. At ss_hot the main
       pair kept 107 mV of Vds margin at zero input but -13 mV at 200 mV
       differential, while the CTLE gives about 175 mV one-sided in the
       lane.
     - medium
     - The headroom deck judges every summer device at each corner's
       largest lane input, both polarities, and the frontend bench the
       CTLE's. The summer's tap DAC full scale was cut and its output
       common mode raised by 56 to 81 mV, which mends the no-input case at
       x_ff_hot_lowv (summer notes).
     - The summer headroom deck at every corner and ``make crossed``.
       Pending: summer_headroom_lane_input (16.2 and 2.0 mV at ss_hot and
       ss_cold), ctle_headroom_lane_input and crossed_summer_headroom.
   * - N4
     - The 1e-12 margin's noise is the front end's .noise to 40 GHz only
       (2.32 mV at tt), with the StrongARMs unclocked. 40 to 400 GHz adds
       2.24 mV, and with 3.22 mV the margin at tt is 94.6 mVppd and
       0.672 UI against 106.7 mVppd and 0.715 UI.
     - medium
     - Weight the front end's noise by the StrongARM's aperture, add the
       StrongARM's own noise, and state the band and the parts.
     - Not repaired yet (pending: review_noise_band).
   * - N5
     - The model's pulse is fitted on the PRBS7 that the lane compares, so
       the model's agreement tests the taps and the die, not the
       prediction of channel and front end.
     - medium
     - Fit the pulse on a PRBS31 segment the lane does not send, and print
       the small-signal eye beside it.
     - Not repaired yet (pending: review_pulse_fit).
   * - N6
     - The model's auxiliary slicer decides at the thresholds the scan uses
       to convert codes, so the DAC's error never reaches the scanned eye.
     - medium
     - Decide at the transistor thresholds and convert with the bench's
       gain and offset.
     - Not repaired yet (pending: review_scan_thresholds).
   * - N7
     - A trim walk takes at most 3,048 word clocks, below TRIM_TIMEOUT of
       4096, so an offset beyond the trim range ends at the rail with the
       same failure bit as a time-out.
     - medium
     - A failure-cause field, rail flags, and a case on the shipped build
       whose counts never settle.
     - Not repaired yet (pending: review_trim_timeout).
   * - N8
     - A flow run beside CI's load took 1,618 CPU s, 1,165 of them in
       detailed routing.
     - low
     - A smaller die or fewer cells, and the CPU time quoted from a CI run.
     - Not repaired yet (pending: review_flow_cost).
   * - N9
     - flow/pre_cts.tcl inserts the clock root gate in the database, so the
       timed netlist is not the simulated one.
     - low
     - A root cell instantiated in the RTL with a keep attribute and named
       in the SDC.
     - Not repaired yet (pending: review_clock_root).
   * - N10
     - The kickback bench and tb_clkbuf.sp loaded each absent slicer clock
       with 2 fF where the cell measures 3.05 fF, the datasheet placed the
       auxiliary slicer at code +20 where the bench used +25, the SDC lists
       prbs_word among static codes, and model/params.py says the noise
       includes the slicer.
     - low
     - Each absent slicer clock carries 3.05 fF, and the datasheet names
       the auxiliary codes the kickback bench uses. The SDC and the noise
       text follow with N9 and N4.
     - No test. The SDC and noise items are pending with N9 and N4.
   * - D1
     - Earlier cells' energy and CTLE peaking stood as the present cells',
       and the interpolator bench's fixed clock loads as the cells'.
     - low
     - Each figure names its run; energy from the present cells' sign-off
       run.
     - No test.

7. Review of the clock and data recovery plan
---------------------------------------------

A bang-bang CDR on the auxiliary slicers' edge samples was reviewed as a
plan. It is not built, so every row below is open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N11
     - One interpolator gave the recovered clock no quadrature phase and
       could not drive the data clock's load.
     - high
     - Two data interpolators at data_code and data_code plus 16 and a
       driver like the clock buffer's.
     - Not built.
   * - N12
     - The CDR's long cases would take about 3,900 CPU s a logic run.
     - high
     - Short cases in CI, long cases on a numba twin held bit-exact
       against the RTL.
     - Not built.
   * - N13
     - The loop would undo lock_offset within eight word clocks.
     - high
     - Edge samplers at data_code plus 16 minus lock_offset, every change
       one code a word clock, and an align state.
     - Not built.
   * - N14
     - A latency of four word clocks limit-cycles over 7 codes.
     - medium
     - A latency of at most three word clocks, with the dither and INL in
       the model's margin.
     - Not built.
   * - N15
     - An offset beyond the trim range would end at a rail, not in a
       flagged time-out.
     - medium
     - A slicer at the rail holds there with its own flag and the trim
       state ends at its time-out.
     - Not built (with N7).
