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
     - Pending: offset bench and RTL sequencer.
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
     - Lane bench, tap1_loop_ps at every corner; prbs7 and eye rows at ss_hot
       and ss_cold.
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
     - Lane bench (blocks step prints the DAC step); adaptation row pending
       with the RTL.
   * - R6
     - Nothing found the auxiliary data-phase code before SS-LMS.
     - medium
     - Phase alignment state before SS-LMS; the blocks step measures each
       interpolator code's phase.
     - Lane bench picks the code from the measured phases; the alignment
       state is pending with the RTL.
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
     - Model's reference SS-LMS reports a rail as a failure; the planted tap-2
       fault is pending with the RTL.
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
     - About 380 UI, with settling bits counted from the first received bit.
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
       85 ps. The logic's shift of the error stream for phases beyond that
       is not built.
     - tb_deser at phases beside each sel boundary (schematic, every corner).
       Pending: all 64 codes on the transistor deserialiser, and the logic.
   * - S2
     - The bit order of the words and the pairing of even and odd words were
       undefined, so the RTL and the lane bench could each pass in their own
       order.
     - medium
     - word[0] is the oldest bit, and the time order is e[0], o[0], e[1],
       o[1] and so on, for data and error words alike.
     - Lane bench, which compares the transistor words in that order with
       the bits sent. Pending: replay of the captured words through the RTL's
       PRBS checker.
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
