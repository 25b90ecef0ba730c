.. ============================================================================
.. lane.rst  design failures met while closing the lane
.. ============================================================================

Lane integration notes
======================

1. No operating point for the whole lane
----------------------------------------

The lane deck with all ten cells, the channel and the bench sources found no
DC operating point at tt. Each cell alone converges, but the whole lane
stopped in gmin and source stepping after four minutes ("trouble with node
iref"). The clock receivers are AC coupled and the SR latches are symmetric,
so the lane has many nodes whose DC value is metastable. The lane bench now
ramps every group supply from 0 V to vdd in 100 ps, so the operating point is
that of an unpowered lane, and the circuit powers up in the transient. The
clock receivers need about 2 ns to settle in any case, and the bench compares
bits only after its settling bits (section 7).

2. Time step collapse at bench clock edges
------------------------------------------

With the supplies ramped, the transient stopped at 1.12 ns with a time step of
1e-24 s, at the end of a bench clock edge, reporting the branch current of a
register code source as the troubled unknown. The code inputs drive gates
only, and their branch currents are the BSIM-CMG gate tunnelling currents of a
few picoamperes, which the default absolute tolerance of 1 pA cannot resolve
at the edges. abstol is set to 100 pA in the lane deck, which is far below
any supply current that the energy figures rest on.

3. Code nodes left floating in the characterisation decks
---------------------------------------------------------

The first characterisation decks named the CTLE code and the load slicers'
DAC nodes c3 and z7 where the code sources drive c_3 and z_7. The nodes
floated, every CTLE code gave the same response, and the noise of all codes
was identical to seven digits. The deck now uses the code source names, and
an identical response for every code is a symptom to look for.

4. No initial operating point at ff_cold
----------------------------------------

With the supplies at 0 V the lane still found no initial operating point at
ff_cold and at ss_cold with doubled wires ("trouble with node iref"). At
-40 C the unpowered devices leak so little that many nodes have no
conductance to anything. Every node now carries 10 Gohm to ground
(rshunt), which at 0.7 V is 70 pA a node, and the reference current ramps up
with the supplies.

5. Slicer thresholds drift at the slow corners
----------------------------------------------

The characterisation finds each slicer threshold with a coarse ramp and then
a fine ramp up and down. At ss_hot and ss_cold the code-40 threshold from
the coarse ramp (about 129 mV at ss_hot) lies outside the threshold seen by
the fine ramp that follows (below 50 mV), so the fine ramp never sees the
decision change and the bench stops. At tt the code-40 threshold moved from
13 mV to 56 mV when the settling time before the ramps went from 0.7 ns to
8 ns, so the DAC current settles slowly after power-up. The StrongARM's DAC
bias nodes, 200 fF on a one-fin diode, are the likely cause, and at the slow
corners 8 ns is not enough. The fix belongs in the slicer (a faster DAC
bias) or in a longer settling time, and the slow-corner lane rows stay open
until it is made. Shortening the ramps gives the same picture: a coarse ramp
of 50 clocks and fine ramps of 40 clocks, with the same 8 ns before them,
gave a DAC step of 0.92 mV at tt against 1.43 mV with the ramps of 100 and
80 clocks (blocks bench, schematic), while the slicer_dac deck, whose bias
has settled, gives 3.01 mV. The shorter ramps were therefore not taken.

6. Bench transmitter at half the launch
---------------------------------------

The bench transmitter swung each side by a quarter of its swing argument
around the common mode, which gave 500 mVppd into a matched load, while the
model launched 1000 mVppd. The pad main cursor was 102.6 mV on the bench
against 205 mV in the model. The taps and the error level trained on the
model were therefore twice what the lane needed, the feedback cancelled h1
and h2 twice over, and the transistor eye fell back to about the eye
without feedback (68.5 mVppd against the model's 169 mVppd). Each side's
tests checked its own convention, so nothing failed. One constant,
LAUNCH_MVPPD in the channel description, now sets the bench transmitter
(plus or minus 0.5 V a side open circuit), the frontend bench and the model,
and tests/test_launch.py runs the bench transmitter through the SPICE
channel and compares the pad with the model's pad pulse (main cursor 204.7
against 205.3 mV, level of 40 ones 465.9 against 468.5 mV, tt). A tt lane of
the fixed tree with the model's reference codes, 298 bits compared at a 2 ps
maximum step, gave 0 errors, an eye of 144.9 mVppd and 0.86 UI against the
model's 169 mVppd (17%), and 15 error bits that disagree with the summer.

7. Bias still settling at the first compared bit
------------------------------------------------

With 24 settling bits after the first received bit, the first compared bit
of the tt lane is decided 5.21 ns after the supply ramp, while vbn reaches
99% of its final 0.337 V only at 7.10 ns (95.5% at the first compared bit).
The lane now settles for 48 bits, so the first compared bit comes at
7.21 ns at tt, and it prints vbn_settle_ns and first_compared_ns. At the slow
corners vbn settles later (about 8.7 ns at ss_hot), so a faster bias
start-up is needed there rather than more settling bits.

The bias cell now has a timed start-up (bias notes), and vbn settles within
1.9 ns of the supply ramp at every corner in tb_bias, so the lane is back to
24 settling bits and prints vbn_margin_ns, the time from vbn settling to the
first compared bit, which the project row bias_before_first_bit holds at 0
or more.

8. Maximum time step
--------------------

The lane transient runs at a 2 ps maximum step. Two tt lanes of the same
deck (reference codes of the model, 298 bits compared, 415 UI) were run at
1 ps and at 2 ps. The summer outputs differ by at most 0.86 mV over the
whole run after 8 ns, and the eye heights by 0.43 mV (144.45 against
144.88 mVppd), the widths by 0.001 UI, the energy by 0.04%, and both gave 0
errors and the same 15 error bits against the summer. The 2 ps run took
50 wall minutes against 62 for the 1 ps run, side by side on a shared machine.

At ff_cold the 2 ps step fails. The sign-off run stopped the ff_cold lane
6.49 ns into the transient with a time step too small at node iref, and the
same deck stopped at the same instant with a 1 ps starting step and a 2 ps
maximum, while it ran on past that instant at a 1 ps maximum step. The
fast process therefore runs at a 1 ps maximum step, which costs it about a
fifth more CPU time. Rerun at 1 ps and analysed by the lane bench's code,
the ff_cold deck gave 0 errors in 258 bits, an eye of 99.5 mVppd and
0.87 UI. Why the step control fails at iref has not been traced.

9. The lane on a mismatched die
-------------------------------

The lane runs one die: the seeds ibis (even path) and juniper (odd path),
drawn as the offset bench draws its seeds, set delvtrand on the input
devices of both summers and all four slicers. Before training, the bench
measures the four slicer offsets of that die at the summer outputs in the
offset bench's deck (cal state, summer inputs at the CTLE output common
mode), loads them into the model, and the logic trains against them. The
transistor lane then runs with the same delvtrand and the logic's codes, and
the error-bit check takes the measured auxiliary offsets. At ss_hot the die's
offsets were -13.2 and +10.8 mV (data, even and odd) and +20.2 and +44.3 mV
(auxiliary), and the logic trimmed the data slicers to codes +5 and -4
(``make lane CORNER=ss_hot``, schematic).

