.. ============================================================================
.. kickback.rst  auxiliary slicer kick over every interpolator code
.. ============================================================================

=======================
Kickback bench notes
=======================

1. Bench
========

The auxiliary slicer shares the summer output with the data slicer, so its
clock and its decision disturb the data slicer's input through the summer's
1.9 kohm loads. The kickback bench measures that disturbance at every
interpolator code, with the summer as the source and both slicers clocked
as in the lane (design review, M8 and R9). It is a command bench,
``python3 -m benches.kickback``, run at each corner under signoff or with
``--corner`` and ``--folder``, and it carries the row kickback.

1.1 Deck
--------

One transient holds the clock receivers, the interpolator and two copies
of one lane path. The clocks come from the bench clock sources of the lane
(0.40 to 0.70 V, 30 ps edges, 50 ohm a side) through ``clkbuf``. ci clocks
both data slicers directly and the interpolator output ck clocks the
auxiliary slicer of copy k, as in ``rx_path``. The auxiliary slicer of copy
r has its clock tied to ground, so that copy holds the same loads and sees
the same input with no auxiliary clock.

The parts of each copy are listed below.

=========================  ======================================================
Part                       Connection
=========================  ======================================================
input                      CTLE output common mode behind 800 ohm a side
summer                     nominal, taps at code 0, 1 fF of wire on each output
level                      a series source in each summer output, half the level
data slicer                ``strongarm`` at code 0 on ci, ``sr_latch``, lane loads
auxiliary slicer           ``strongarm`` at code +25 on ck (k) or ground (r)
=========================  ======================================================

The common mode is the CTLE output with cal_en set, from the same
operating point as the slicer bench, so each corner's summer sits where it
sits in the lane. The series sources move the slicer inputs without
changing the impedance behind them. The clock nodes carry the lane loads
that the deck does not hold (the divider, the deserialisers and the other
path's slicers), with one data slicer clock fewer on ci because it drives
two here.

The supply ramps from 0 V over 100 ps, because at ss_cold neither gmin nor
source stepping finds the deck's operating point at full supply. The deck then
runs 15 periods (2.5 ns) at code 0 for the bias start-up and the DAC bias.
Each code is held for three periods, from code 0 to 63 in order, so the
interpolator moves by one step at a time. Codes and levels change together
half a period after a bench clock edge, with 10 ps edges whose times come
from one expression, so the breakpoints that coincide in the design
coincide in the deck. The transient runs 34.7 ns at a 1 ps maximum step.

1.2 Levels
----------

The auxiliary slicer sits at code +25, about +80 mV at tt, which is where
the training leaves it. The differential level alternates every period
between -10 mV and +150 mV. At -10 mV the data slicer is near its
threshold and the auxiliary slicer decides 0, as in use once trained. At
+150 mV the auxiliary slicer decides 1 against its own DAC, which gave the
larger kick in the short tt deck of design review M8. The first data edge
of each code window is not read, because the old code's reset can fall on
it. The two edges read follow auxiliary decisions of opposite value, so a
code is measured after a decision 1 and after a decision 0. The exceptions
are the codes whose auxiliary slicer samples during the level step, which
ends 38 to 48 ps after the data edge. There it decided the same way twice
(none at tt, four codes at ss_hot, two at ss_cold and one at ff_cold).

2. Measure
==========

The sampling instant of the data slicer is the 50% crossing of the rising
edge of ci. Its integration ends when the faster output of the data
``strongarm`` of copy r has fallen by 10% of the supply. The kick of one
data edge is the largest magnitude of v(inpk, innk) - v(inpr, innr) from
the sampling instant to the end of integration, which takes in an
auxiliary slicer that regenerates while the data slicer integrates. The
kick of a code is the larger of its two edges, and kickback_mv is the
largest over the 64 codes.

The bench fails when a code window does not hold exactly three data edges,
when the data slicer of copy r decides against the sign of its input at an
edge read, when the auxiliary slicer takes one decision only, or when the
transient ends early.

The printed figures are listed below.

=========================  ====  =============================================================
Figure                     Unit  Meaning
=========================  ====  =============================================================
kickback_mv (row)          mV    largest kick over the integration window, over every code
kickback_worst_code              code of kickback_mv, the lower one on a tie
kickback_edge_mv           mV    largest difference at the sampling instant alone
kickback_aux1_mv           mV    largest kick after an auxiliary decision 1
kickback_aux0_mv           mV    largest kick after an auxiliary decision 0
kickback_cpu_s             s     CPU time of the bench, ngspice included
=========================  ====  =============================================================

The bench writes kicks.txt in its run folder, with each edge read, the end
of its integration, both kicks and the auxiliary decision before it.

3. Results
==========

The figures of the present StrongARM (slicer notes, section 3.14) are
listed below, from the sign-off run in CI of commit 23e15ae, with 64 codes
of three periods (192 data edges, 128 read).

=========================  =======  =======  =======  =======
Figure                     tt       ss_hot   ss_cold  ff_cold
=========================  =======  =======  =======  =======
kickback_mv (row, 5 max)   2.16     2.78     2.86     3.00
kickback_worst_code        1        57       28       39
kickback_edge_mv           1.96     2.72     2.74     3.00
kickback_aux1_mv           1.64     1.48     2.86     3.00
kickback_aux0_mv           2.16     2.78     2.65     2.98
kickback_cpu_s             294      289      277      310
=========================  =======  =======  =======  =======

The figures of the StrongARM before it are listed below, each from
``signoff sim signoff/cinra.toml kickback --corner CORNER`` on the schematic
netlists of commit 1a94e1f. The rest of this section describes those runs.

=========================  =======  =======  =======  =======
Figure                     tt       ss_hot   ss_cold  ff_cold
=========================  =======  =======  =======  =======
kickback_mv (row, 5 max)   2.47     2.61     4.07     3.83
kickback_worst_code        32       20       28       38
kickback_edge_mv           2.21     2.52     3.92     3.42
kickback_aux1_mv           2.47     1.79     4.07     3.83
kickback_aux0_mv           2.27     2.61     3.20     3.56
kickback_cpu_s             295      351      357      350
=========================  =======  =======  =======  =======

The kick follows how far the auxiliary clock edge runs ahead of the data edge,
and the interpolator's code 0 phase moves with the corner, so the same
events fall on different codes. Two events give the peaks at every corner.

* The auxiliary slicer integrates and regenerates during the data slicer's
  integration, with its clock edge from about 20 ps ahead of the data edge
  to 3 ps behind it. This gives the largest kick at every corner: 2.47 mV
  at tt (code 32, 6 ps ahead), 2.61 mV at ss_hot (code 20, 15 ps ahead),
  4.07 mV at ss_cold (code 28, 8 ps ahead) and 3.83 mV at ff_cold (code 38,
  4 ps ahead).
* The auxiliary slicer's reset falls 12 to 30 ps before the data edge. This
  gives 1.7 mV at tt (codes 57 to 61), 1.9 mV at ss_hot (codes 48 to 51),
  2.3 mV at ss_cold (codes 53 to 55) and 3.2 mV at ff_cold (codes 1 to 3).

Away from the two peaks the kick lies between 0.1 and 0.6 mV. The cold
corners have the largest kicks. ss_cold keeps 0.93 mV of margin to the
row, at the code where the auxiliary decision 1 precedes the data edge.

The time step does not move the figure. Codes 24 to 31 at ss_cold, run
alone with ``python3 -m benches.kickback --corner ss_cold --codes 24 25 26
27 28 29 30 31`` (24 data edges, 16 read), gave 4.13 mV at code 28 with the
1 ps maximum step (60 CPU s) and 4.14 mV with ``--max-step 0.5`` (118 CPU
s). Both lie 0.06 to 0.07 mV above the full run, because that run reaches
code 28 from code 27 and this one settles at code 24 first.

The bench's CPU time is 295 to 357 s a corner, against about 300 s in the
budget and 1,500 s for any one bench run. The supply ramp and the 15
settling periods take 7% of the transient.
