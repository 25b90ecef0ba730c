.. ============================================================================
.. kickback.rst  auxiliary slicer kick over auxiliary and interpolator codes
.. ============================================================================

=======================
Kickback bench notes
=======================

1. Bench
========

The auxiliary slicer shares the summer output with the data slicer, so its
clock edges and its decisions disturb the data slicer's input through the
summer's 1.9 kohm loads. The kickback bench measures that disturbance at
every interpolator code and at four auxiliary codes, with the summer as the
source and the level driven through the summer's own input (design review,
M8, R9 and N2). It is a command bench, ``python3 -m benches.kickback``, run
at each corner under signoff or with ``--corner`` and ``--folder``, and it
carries the row kickback (5 mV at most, architecture section 3.4).

1.1 Deck
--------

One transient holds the clock receivers, the interpolator, a reference
path r and one path for each auxiliary code. The clocks come from the bench
clock sources of the lane (0.40 to 0.70 V, 30 ps edges, 50 ohm a side)
through ``clkbuf`` and ``pi``. Every data slicer is clocked by a unity-gain
copy of ci and every auxiliary slicer by a copy of ck, so the number of
paths does not load the clocks. The auxiliary slicer of path r has its
clock tied to ground, so that path holds the same loads and sees the same
input with no auxiliary clock.

The parts of each path are listed below.

=========================  ======================================================
Part                       Connection
=========================  ======================================================
input                      level sources at the CTLE output common mode, behind
                           800 ohm a side (the CTLE's loads), shared by all paths
bias                       a ``bias`` cell of the path's own
summer                     nominal, taps at code 0, 1 fF of wire on each output
data slicer                ``strongarm`` at code 0 on the copy of ci, ``sr_latch``,
                           lane loads
auxiliary slicer           ``strongarm`` at the path's code on the copy of ck (r:
                           ground), ``sr_latch``, lane loads
=========================  ======================================================

The common mode is the CTLE output with cal_en set, from the same operating
point as the slicer bench. Each path has a bias cell of its own, because
the summer and the StrongARM's trim DAC both draw on vbn, and no path's
activity may reach the reference path through it. The clock receivers and
the interpolator keep the deck's shared bias.

The clock nodes carry the lane loads as capacitors. ci and cib each carry
one slicer clock, the divider (1 fF) and the deserialisers (3 fF), cq and
cqb the deserialisers, and ck and ckb one slicer clock each, all with 1 fF
times wire_scale of wire. A slicer clock is 3.05 fF, the clock pin of the
StrongARM before the trim pair at tt (slicer notes, section 2.2). The
clock pin of the trim-pair cell has not been measured.

1.2 Auxiliary codes
-------------------

The bench runs exactly the auxiliary codes 0, +25, -127 and +127, listed
below.

==========  ==========================  ===================================================
Code        Covers                      Reason
==========  ==========================  ===================================================
0           data threshold              the data slicer is at code 0, and a nominal
                                        auxiliary slicer has the same threshold there
+25         trained level               training on the trim pair lands the level at codes
                                        13 to 22 at tt (logic bench fixture)
-127        scan, lower end             the scan's first code
+127        scan, upper end             the scan's last code
==========  ==========================  ===================================================

The form of section 3.1 ran five codes, 0, +10, +55, -127 and +127, with
16 settling edges, and took 2185 to 2653 CPU s a corner on a loaded
machine. Over those runs the worst kick at the five codes lay within 2 mV
of each other at every corner's worst edge, and the kick follows the level
and the auxiliary clock edges rather than the code (section 3.3). The
bench therefore runs one level code, +25, between the former +10 and +55,
and 12 settling edges, since the bias cell's vbn now lies within 0.05% of
its final value from 1.12 ns (bias notes). The figures of this form come
from the sign-off run.

1.3 Levels
----------

The differential level at the summer input alternates every period between
a high and a low level. The low level is -40 mV, about -20 mV at the summer
output, just below the data threshold. The data slicer and code 0 decide 0
there with 15 mV or more to spare, even at a data edge a quarter period
after a step from the high level (level_low_mv, section 3.1). The high level
puts one summer gate at the supply, 2 (vdd - common mode), the largest that
the CTLE could hand over. It takes the summer output close to its limit,
so a code that does not decide 1 at the high level cannot be reached by
any input.

Each code window therefore holds both auxiliary decisions at every code
whose threshold lies inside the summer's reach. The bench refuses a run in
which code 0 or +25 decides one way in any window, and prints for every
code the number of windows with both decisions.

The level steps once a period, at the UI boundary (a quarter period from
the data edges) that lies farther from the auxiliary clock edge, so it
lies a quarter period or more from both clock edges, as a data transition
does in the lane. The interpolator code changes on the step before each
window. The phase of ck at code 0 comes from the interpolator deck of the
blocks bench, and each further code adds a 64th of a period. The bench
refuses a run in which a measured edge lies within 25 ps of a step.

1.4 Schedule
------------

The supply ramps from 0 V over 100 ps, because at ss_cold neither gmin nor
source stepping finds the deck's operating point at full supply. The first
12 data edges settle the bias start-up, the trim DAC and the interpolator
at the first code. Each code then holds two data edges, both read, in code
order, so the interpolator moves one step at a time. The first edge of a
window can follow an auxiliary edge of the previous code, one 2.6 ps step
earlier, so the interpolator code of a worst kick is known to within one
code.

The 64 codes run as two decks side by side, codes 0 to 31 and 32 to 63,
each with its own ngspice in a folder of its own (deck0 and deck1 in the
run folder) and its own settling. Each transient runs 13.4 ns at a 1 ps
maximum step. Counting devices and periods, the bench does about twice the
work of the bench before it (section 4).

2. Measure
==========

The sampling instant of the data slicer is the 50% crossing of the rising
edge of ci. Its integration ends when the faster output of the data
``strongarm`` of path r has fallen by 10% of the supply. The kick of one
data edge is the largest magnitude of the difference between a path's
summer output and that of path r, from the sampling instant to the end of
integration. kickback_mv is the largest kick over every data edge, every
interpolator code and every auxiliary code.

The auxiliary decision that acts on a data edge is the latest taken before
the end of its integration, and the second edge of a window takes the
auxiliary edge after that of the first. ck wanders by a few ps from period
to period, so where it lies near the end of the integration, a separate
search for each edge could take one auxiliary edge twice.

The bench fails when a code window does not hold exactly two data edges,
when the data slicer of path r decides against the sign of its input or a
path's data slicer decides unlike it at an edge read, when code 0 or +25
decides one way in a window, when a level step lies within 25 ps of an edge,
or when a transient ends early.

The printed figures are listed below (TAG is p0, p25, n127 or p127).

=========================  ====  =============================================================
Figure                     Unit  Meaning
=========================  ====  =============================================================
kickback_mv (row)          mV    largest kick over every auxiliary and interpolator code
worst_aux_code                   auxiliary code of kickback_mv, the lower one on a tie
worst_pi_code                    interpolator code of kickback_mv, the lower one on a tie
kickback_edge_mv           mV    largest difference at the sampling instant alone
kickback_aux1_mv           mV    largest kick where the acting auxiliary decision was 1
kickback_aux0_mv           mV    largest kick where the acting auxiliary decision was 0
kick_TAG_mv                mV    largest kick at one auxiliary code
kick_TAG_pi_code                 interpolator code of kick_TAG_mv
both_ways_TAG_windows            code windows, of 64, in which that code decided both ways
level_high_input_mv        mV    high level at the summer input
level_high_mv              mV    lowest summer output at a data edge at the high level
level_low_mv               mV    highest summer output at a data edge at the low level
kickback_cpu_s             s     CPU time of the bench, ngspice included
=========================  ====  =============================================================

The bench writes kicks.txt in its run folder, with each edge read, the end
of its integration, both kicks and the acting auxiliary decision, for every
auxiliary code. ``--aux-codes``, ``--codes`` and ``--high-mv`` run a subset
or another high level.

3. Results
==========

3.1 Figures
-----------

The figures below are from the five-code form of the bench (section 1.2),
``python3 -m benches.kickback --corner CORNER``
on schematic netlists, all with the StrongARM of commit a1c2307, which has
the trim pair (slicer notes, section 1.1). The ff_cold run used the cells
of commit 9880e30 (the regulated bias of 393a8aa and the summer of
9880e30). The tt, ss_hot and ss_cold runs used the bias of commit e31089d
and a summer revision that came just before 9880e30, with the same output
common mode (0.585 V at tt). At tt the cells of 9880e30 gave 9.291 mV at
interpolator codes 33 to 36 (section 3.2) against 9.293 mV over the same
codes in the full run.

=========================  =======  =======  =======  =======
Figure                     tt       ss_hot   ss_cold  ff_cold
=========================  =======  =======  =======  =======
kickback_mv (row, 5 max)   9.29     6.16     7.97     12.13
worst_aux_code             +127     +127     +127     +127
worst_pi_code              35       29       31       41
kickback_edge_mv           8.68     5.95     7.25     10.61
kickback_aux1_mv           8.54     5.24     7.35     11.27
kickback_aux0_mv           9.29     6.16     7.97     12.13
level_high_input_mv        411.8    400.9    391.0    429.9
level_high_mv              167.3    165.4    180.2    150.6
level_low_mv               -18.46   -15.34   -20.68   -19.65
kickback_cpu_s             2601     2185     2252     2653
=========================  =======  =======  =======  =======

The worst kick at each auxiliary code is listed below, with its
interpolator code in parentheses.

==========  ===========  ===========  ===========  ===========
Code        tt           ss_hot       ss_cold      ff_cold
==========  ===========  ===========  ===========  ===========
0           8.20 (33)    5.18 (30)    6.95 (33)    10.70 (41)
+10         8.27 (33)    5.24 (30)    7.03 (33)    10.79 (41)
+55         8.54 (35)    5.48 (29)    7.35 (31)    11.25 (41)
-127        8.12 (62)    4.93 (51)    7.32 (57)    11.27 (5)
+127        9.29 (35)    6.16 (29)    7.97 (31)    12.13 (41)
==========  ===========  ===========  ===========  ===========

Codes 0 and +10 decided both ways in all 64 windows at every corner, and
+55 in all 64 at tt, ss_cold and ff_cold and in 40 at ss_hot, where its
threshold lies at the top of the summer's reach. Codes -127 and +127
decided one way in every window, 1 and 0, as their thresholds (a full
scale of 332 to 376 mV over the corners, slicer notes, section 2.1) lie
far beyond the summer's reach of 151 to 180 mV.

The CPU times were taken on a machine shared with other runs (load average
6 to 8 on 8 cores), and each corner took 19 to 26 minutes of wall time with
its two decks side by side. On the same machine at load average 5, the
bench before this one took 982 s at tt (section 4).

3.2 Kick against the level
--------------------------

The kick follows the summer output at the data edge. Interpolator codes 33
to 36 at tt were run at the default high level and at 175 mV, the CTLE's
largest output in the transistor lane (summer notes, section 3.11), with
``python3 -m benches.kickback --corner tt --codes 33 34 35 36`` and the
same with ``--high-mv 175``, on the netlists of the ff_cold run. The worst
kick at each auxiliary code is listed below.

=========================  ==========  ==========
Figure                     411.8 mV    175 mV
=========================  ==========  ==========
level_high_mv              167.8       85.5
kick_p0_mv                 8.15        3.74
kick_p10_mv                8.21        3.82
kick_p55_mv                8.48        4.25
kick_n127_mv               7.43        3.13
kick_p127_mv               9.29        5.24
=========================  ==========  ==========

Halving the level about halves the kick at every auxiliary code, and code
+127 stays above 5 mV even at the lane's largest level. Code +55 decided 0
only at 175 mV, as its threshold lies above 85.5 mV.

3.3 Kick above 5 mV
-------------------

Case. The row misses at every corner. The kick exceeds 5 mV at
interpolator codes 0, 1, 32 to 36, 40 and 61 to 63 at tt, 25 to 31 at
ss_hot, 28 to 34 and 54 to 62 at ss_cold and 5 to 8 and 37 to 42 at
ff_cold, at every auxiliary code but -127 at ss_hot. Every such kick is at
a data edge where the summer output sits at the high level. At the worst
edge of each corner the five auxiliary codes lie within 2 mV of each
other, whichever way each decided. At the low level the worst is 3.2 mV at
tt, 3.1 mV at ss_hot, 3.6 mV at ss_cold and 2.8 mV at ff_cold, each at code
-127. The ci and ck waveforms of the same runs (kick.txt of each deck)
place the kicks at two clock events of the auxiliary slicer.

* Its clock rises within a few ps of the data edge (ck from 5 ps ahead of
  ci to 13 ps behind it), so its input pair turns on while the data slicer
  integrates. This gives 9.29 mV at tt (+127, code 35), 6.16 mV at ss_hot
  (+127, code 29), 7.97 mV at ss_cold (+127, code 31) and 12.13 mV at
  ff_cold (+127, code 41).
* Its clock falls from 18 ps before the data edge to 1 ps after it, so its
  input pair turns off as the data slicer samples. This gives 8.12 mV at tt
  (-127, code 62), 7.32 mV at ss_cold (-127, code 57) and 11.27 mV at
  ff_cold (-127, code 5), and stays under 5 mV at ss_hot.

Cause. The kick follows the level at the summer output (section 3.2) and
the auxiliary slicer's clock edges, and hardly its decision or its code.
At each clock edge the auxiliary StrongARM's input devices take up or give
back channel charge from the summer outputs. Each device's charge follows
its own gate voltage, so a differential level gives a differential
disturbance in proportion to it, 4 to 8% of the level here (9.3 mV of 167
mV at tt, 6.2 of 165 at ss_hot, 8.0 of 180 at ss_cold and 12.1 of 151 at
ff_cold). The summer's 1.9 kohm loads hold the disturbance through the
data slicer's integration. The slicer's own deck (``make deck-slicer``)
drives the StrongARM from 200 ohm and gave about 1 mV at 150 mV for the
cell before the trim pair (slicer notes, section 2.2), about a tenth of
these figures, as design review M8 expected.
The previous form of this bench added the level in series at the summer
outputs, with the summer at zero input, and reported 2.16 to 3.00 mV
(section 4).

Fix. Open. The kick is to be mended at the StrongARM's input, in the
slicer (design review, M8). The channel charge that the input pair takes
and returns at its clock edges must not reach the summer output at the
data sampling instant, or must be cancelled there. The high level stays at
the summer's reach, which a main cursor of up to 150 mV (architecture,
section 3.4) nearly reaches, and at the lane's largest level the kick
still reaches 5.24 mV at code +127 (section 3.2).

4. Bench before design review N2
================================

The bench before this revision held the auxiliary slicer at code +25 alone,
added the level with voltage-controlled sources in series at the summer
outputs with the summer at zero input, held each code for three periods
and read the last two, and loaded each absent slicer clock with 2 fF. Its
figures with the StrongARM before the trim pair are listed below, from the
sign-off run in CI of commit 23e15ae.

=========================  =======  =======  =======  =======
Figure                     tt       ss_hot   ss_cold  ff_cold
=========================  =======  =======  =======  =======
kickback_mv (row, 5 max)   2.16     2.78     2.86     3.00
kickback_worst_code        1        57       28       39
kickback_edge_mv           1.96     2.72     2.74     3.00
kickback_cpu_s             294      289      277      310
=========================  =======  =======  =======  =======

That bench run again at tt on the netlists of commit e31089d gave the same
2.156 mV at code 1 in 982 CPU s, at load average 5 on the machine of
section 3.1.

5. Not run
==========

The bench was not run with wire_scale at 2, at the crossed corners or
under signoff. Auxiliary codes other than the five, such as -3 near the
data threshold or +20 inside the trained range, were not run. The clock
pin of the trim-pair StrongARM was not measured, so each absent slicer
clock keeps the 3.05 fF of the cell before it. tt, ss_hot and ss_cold were
not run again on the later bias and summer netlists of the ff_cold run.

A first full run at tt, on the StrongARM before the trim pair, stopped at
the check that codes 0 and +10 decide both ways. That check then took the
auxiliary edge latest before each data edge, which gave one auxiliary edge
to both data edges of the window in which ck crosses ci. The bench now
pairs consecutive auxiliary edges with the edges of a window (section 2),
and that run's kicks are not given.
