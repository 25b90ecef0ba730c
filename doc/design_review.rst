.. ============================================================================
.. design_review.rst  faults found in the plan and where they are covered
.. ============================================================================

Design review
=============

Faults found in the plan before design work are listed below, each with the
case that showed it. The tables give the fix that is now in the design and
the test or run that covers it. "Pending" names the part that will carry the
test and is listed in ``signoff/pending``.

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
       model, each trimmed within one code). Pending: offset bench.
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
     - Lane bench chooses sel from the measured decision time; the pi bench
       case at the quadrant boundaries is pending.
   * - R9
     - Auxiliary slicer kickback reached the data slicer at some codes.
     - medium
     - Kickback held under 5 mV at every interpolator code.
     - Pending: pi bench kickback row.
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
     - Pending: pi bench.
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
       logic bench, error_pairing with shifts of -1, 0 and +1. Pending: all 64
       codes on the transistor deserialiser.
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
     - tb_deser (launch edge). Pending: input delays measured on the
       transistor deserialiser in the flow's constraints.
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
