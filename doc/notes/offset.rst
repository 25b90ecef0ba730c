.. ============================================================================
.. offset.rst  offset bench, its method and its results
.. ============================================================================

====================
Offset bench notes
====================

1. Design
=========

The offset bench measures the offset of every slicer of eight mismatched
paths before trim, lets the logic trim those offsets on the link model, and
measures what is left at the codes that the logic found, for the data
slicers in the retrim state and for the auxiliary slicers in the trim state.
It is run as ``make offset CORNER=CORNER`` (``python3 -m benches.offset
--corner CORNER``). The figures that it prints are listed below.

====================================  ======================================================
Figure                                Meaning
====================================  ======================================================
``offset.raw_offset_mv``              worst slicer offset before trim, summer included
``offset.data_dac_step_mv``           data slicer's table at code +16 less -16, over 32
``offset.aux_dac_step_mv``            auxiliary slicer's table at code +20 less -20, over 40
``offset.dac_table_codes``            codes of each slicer kind's DAC table (section 1.4)
``offset.dac_table_bracket_mv``       widest search bracket of the tables
``offset.dac_zero_data_mv``,          nominal slicer's threshold at code 0, from which the
``offset.dac_zero_aux_mv``            table's shifts are taken
``offset.clk_to_q_ps``                clock to qd, median over the raw decks (section 1.3)
``offset.residual_offset_mv``         worst of the data slicers at their retrim codes and the
                                      auxiliary slicers at their trim codes (section 1.6)
``offset.aux_level_error_mv``         worst auxiliary threshold at its trained level less the
                                      level that the model gives that code (section 1.6)
``offset.aux_to_data_mv_per_code``    data threshold shift for a code of the auxiliary slicer
``offset.seeds``                      number of seeds
``offset.cpu_s``                      CPU time of the bench, its threads, ngspice and Icarus
====================================  ======================================================

1.1 Seeds
---------

A seed is one path: its summer, data slicer and auxiliary slicer, six input
devices in all. Each seed has a name, and the first eight bytes of the
SHA-256 of the name seed a numpy Generator that draws the six ``delvtrand``
values from a normal distribution of 12 mV sigma, so every machine draws the
same values. The seeds are paired into lanes for training, the first of each
pair on the even path. The values are listed below in mV.

==========  ======  ======  =======  =======  ======  ======  ===========
Seed        sum_p   sum_n   data_p   data_n   aux_p   aux_n   Lane, path
==========  ======  ======  =======  =======  ======  ======  ===========
alder       -13.39  -4.77   11.35    4.79     0.10    0.68    1, even
basalt      16.29   8.19    -10.26   9.06     -5.78   1.75    1, odd
cinder      -6.19   -24.25  5.99     -7.18    -8.01   -0.86   2, even
dunlin      -2.08   6.42    4.75     -5.48    2.68    -6.05   2, odd
egret       0.47    20.34   17.46    -17.64   -17.58  13.66   3, even
fennel      -0.40   -7.00   -13.67   -4.44    -0.14   -8.37   3, odd
garnet      7.83    -9.18   10.92    6.59     5.93    13.73   4, even
heron       13.01   0.76    6.90     -11.17   29.16   -15.26  4, odd
==========  ======  ======  =======  =======  ======  ======  ===========

A positive ``delvtrand`` lowers the threshold voltage of an ASAP7 NMOS
device and raises its current.

1.2 Slicer decks
----------------

A slicer deck holds one path: a ``bias`` cell with its own 20 uA
reference, a two-inverter clock driver, a ``summer`` with both taps at code
0, a data and an auxiliary ``strongarm`` with their ``sr_latch`` cells and
the lane's latch loads, and 1 fF of wire on each net between blocks. A deck
steps at the union of its paths' events, so a path alone takes fewer time
points than beside others (section 4.4), and the decks run two at a time.
Both slicers of a path are clocked by the same edge. The summer inputs sit
at the CTLE output common mode, which an operating point of ``rx_term`` and
``ctle`` gives with cal_en set. The same operating-point deck gives a
nominal summer's gain and tap weights. The transient starts from the
operating point, so every bias is settled, and runs at a 2 ps maximum step
(section 4.11). Every source time is written at full precision.

The operating point of a slicer deck is solved by source stepping alone
(``.options noopiter gminsteps=0``). From zero the direct Newton run fails
on these paths, and gmin stepping often fails as well before source
stepping succeeds (section 4.4).

The summer input changes once a clock cycle, between edges. The first cycle
is never read, because the first evaluation after the operating point differs
from the later ones (section 4.2). The summer output is read 2 ps before each
clock edge. The table decks hold the summer at zero input and move each
slicer's input with a series source of its own instead (section 1.4). The
groups of decks are listed below.

==========  =====  ==========  ============================================
Group       Decks  Cycles      Slicer codes
==========  =====  ==========  ============================================
raw         8      9           0 and 0, every seed
table       6      93 to 106   both slicers at every code of the table
summer      1      43          0 and 0, nominal path, summer transfer
residual    8      43          retrim codes, every seed
trim        8      23          trim codes, every seed
==========  =====  ==========  ============================================

1.3 Raw offsets
---------------

Before trim every seed slicer is at code 0. Each slicer is read as outp
minus outn at the moment the common mode of outp and outn has fallen to 0.75
vdd after the clock edge. At that moment the input pair has integrated but
the cross-coupled pair has not yet pulled the outputs apart, and at code 0
the reading is linear in the summer output less the threshold (within 3%
over plus and minus 60 mV at tt). A reading moves by about a tenth of the
change of the summer output from the cycle before (section 4.3), so each
level is held for two cycles and read on the second. The threshold is the
zero crossing between the two neighbouring levels whose readings change
sign. The summer offset is the intercept of a line fitted through the summer
output against its input, and each slicer's offset referred to its input
(the summer output, where the model holds its offsets) is its threshold less
that intercept, so the summer offset is included.

The summer output of the raw deck takes the levels 48, -48, -16, 16 and 48
mV, each after the first held for two cycles.

``offset.clk_to_q_ps`` is the median delay from a clock edge to the next
rise of qd over the raw decks, from the second edge on. The latch state of
the operating point decides whether the first evaluation makes a rise.
With source stepping some latches start in the other state than with gmin
stepping, which moved the median over every rise from 53.6 to 51.1 ps at
tt. From the second edge on it is 55.7 ps with either method.

1.4 DAC steps and table
-----------------------

The model reads every slicer threshold from a DAC table of each slicer
kind, measured in the table decks of this bench and searched there once a
code on each slicer (model notes, section 1.4). This bench scans no eye,
so its tables hold every code from -4 to +4, every eighth code to +-72,
where the trim and the trained levels land at every corner, and the two
rails, 29 codes. A code between them reads the straight line between its
neighbours. Away from code 0 the readings of section 1.3 miss the DAC's
effect (section 4.1), so the searches use latched decisions, as the
staircases do.

The steps are read from the tables, the shift at code +16 less that at
-16 over 32 for the data slicer and at +20 less -20 over 40 for the
auxiliary slicer. The trained levels and the residual decks take the
table itself (section 1.6).

The summer path holds a mismatch-free path whose summer output rises from
10 mV to 160 mV, in 2 mV steps from 46 mV to 100 mV, where the trained
levels lie at every corner, in 6 mV steps below and in steps of about 8.6
mV above, 41 levels. Its slicers sit at code 0 and are not read. The
summer compresses over this staircase (section 4.8), and its measured
transfer places the level staircase of section 1.6.

The auxiliary slicer's code also moves the data slicer's threshold (section
4.5). ``offset.aux_to_data_mv_per_code`` is taken from the seeds whose data
code is the same in the trim and retrim states (section 1.6). Between those
two decks only the auxiliary code of such a seed differs, by 24 to 26
codes, so the data threshold's shift over that difference is the auxiliary
slicer's effect. The figure is the mean over those seeds. It gates nothing.
With 1 mV steps it is known to about plus or minus 0.05 mV a code for each
seed.

1.5 Training
------------

The link model is built from this bench's own front-end deck (section 1.7),
the tap weights of the operating-point deck, the interpolator phases of the
blocks bench's phase deck, and the DAC tables and clock-to-output delay of
the slicer decks. The model takes the small-signal response of every CTLE
code. Each lane's four raw offsets are loaded into the model's lane object,
and the logic is brought up from reset in Icarus to ready. Once the status
register shows that the trim state has ended, the DAC ports are read as the
trim codes. The align state that follows leaves every DAC code as the trim
state set it and lasts far longer than the 16 word clocks between reads of
the status, so the read never falls in adapt. The trained codes dac_de,
dac_do, dac_ae and dac_ao are those after the retrim state, in which cal_en
is set, the taps are at zero, pi_code is aligned and the auxiliary slicers
are at their trained levels.

1.6 Residual
------------

The same seeds are simulated again in two states. In the retrim decks the
data slicers are at their retrim codes and the auxiliary slicers at their
trained levels. In the trim decks both slicers of a seed are at the codes
that the trim state left, as the logic sets them before adapt moves the
auxiliary slicers to their levels. Both slicers are clocked by the same
edge there too, while the trim state runs the auxiliary clock at a
pi_code of 0. With cal_en set the summer output is static, so only the
kickback between the two slicers of a path can differ.

Around zero the summer output rises over the levels below, in mV, one
cycle a level. The steps are 1 mV where a residual meets its limit of 8 mV
and 3 mV beyond, where a residual fails either way.

-14, -11, -8, -7, ... 7, 8, 11, 14

In the retrim decks the data slicer is read on this staircase, and in the
trim decks both slicers are. Each threshold less the summer offset is that
slicer's residual, and the summer offset is the intercept of a line fitted
over this staircase alone. ``offset.residual_offset_mv`` is the worst
magnitude over the eight data slicers in the retrim state and the eight
auxiliary slicers in the trim state, and the bench names its seed and
slicer. It is held to 8 mV. The data slicers' residuals in the trim state
are printed beside them and gate nothing.

After the data staircase of a retrim deck the summer output jumps to 42 mV
below the auxiliary slicer's trained level, holds there for one cycle that
is not read, and rises over the trained level plus the offsets below, in
mV, 21 cycles in all.

-42, -36, -30, -24, -18, -12, -9, ... 9, 12, 18, 24, 30, 36, 42

The trained level is the level that the model gives the trained code, that
is, the model's shift of the trained code (section 1.4) plus the slicer's
raw offset. Near the level the summer compresses by a few mV (section 4.8),
so the summer inputs of this staircase come from the summer path's measured
transfer, scaled by the ratio of the seed's summer gain to the nominal one.
The auxiliary threshold less the summer offset less the trained level is
the level error, known to plus or minus 1.5 mV within 12 mV of the level
and 3 mV beyond, and ``offset.aux_level_error_mv`` is its worst magnitude
over the seeds. A residual beyond 14 mV or a level error beyond 42 mV ends
the bench with the seed and slicer named.

1.7 Front-end deck
------------------

The front-end deck gives the model the transfer from the pads to the even
summer output for every CTLE code, with both summers and their slicers as
load, and the output noise at code 15, the noisiest code. Every ac and
noise analysis solves its own operating point from zero, which took about
450 Newton iterations and gmin stepping each time. A first deck therefore
solves the point at code 0 and prints every node, and the second deck
carries those node voltages as ``.nodeset`` lines, from which each code's
point converges in about 5 iterations. The nodesets are released before
the point is final, so the response is that of the solved point (section
4.4).

2. Results
==========

Every figure below is from the schematic, with every wire load at its
nominal value.

2.1 Present bench
-----------------

The bench as described in section 1, with the measured DAC tables, was run
with ``python3 -m benches.offset --corner CORNER`` on the tree of commit
e31089d with the summer and CTLE netlisted from the working tree after it,
each run's netlists frozen into one file named through ``SIGNOFF_NETLIST``
(section 4.13). It was run at tt with the StrongARM of commit e31089d (its
DAC of unit cells), and at tt and ss_cold with the StrongARM of commit
a1c2307 (its trim pair). The bench of commit e31089d, which composes the
codes from the single-bit shifts (model notes, section 3.5), was run at tt
on the netlists of the first run for comparison. Every run shared the
machine with other work at a load average of 4 to 7. The figures are listed
below.

====================================  ============  ============  ============  ============
Figure                                tt, unit      tt, unit      tt, trim      ss_cold,
                                      cells,        cells,        pair, table   trim pair,
                                      composed      table                       table
====================================  ============  ============  ============  ============
``offset.raw_offset_mv``              52.11         52.11         51.89         52.90
``offset.residual_offset_mv``         2.51 (heron   3.52 (egret   1.51 (cinder  2.52 (egret
                                      aux)          aux)          aux)          data)
``offset.aux_level_error_mv``         20.56         4.20          3.62          3.36
                                      (heron)       (garnet)      (fennel)      (egret)
``offset.data_dac_step_mv``           2.664         2.530         2.871         2.930
``offset.aux_dac_step_mv``            2.626         2.452         2.872         2.957
``offset.aux_to_data_mv_per_code``    +0.007        +0.008        +0.008        +0.019
``offset.clk_to_q_ps``                56.6          56.6          57.4          71.6
``offset.dac_table_bracket_mv``                     1.46          1.44          1.45
``offset.cpu_s``                      970           1196          1481          1737
====================================  ============  ============  ============  ============

Every lane reached ready in every run. ``offset.residual_offset_mv`` meets
its limit of 8 mV in every run, and ``offset.aux_level_error_mv`` now
meets the 8 mV that a row will hold in the three runs with the table. With
the unit cells at tt heron's level error is -1.06 mV at its level code
+63, where the composition left it 20.56 mV below its level at code +54.
The level errors of six seeds there are positive, by 1.7 to 2.7 mV, so the
table's searches put a threshold about 2 mV below the rising staircases
of the residual decks. With the trim pair every level error lies between
-0.52 and +3.62 mV at tt and ss_cold. The run at ss_cold took 1737 CPU s,
beyond the 1,500 s that no bench run may exceed, at a load average of
about 7 (section 4.4). The seeds with the unit cells at tt are listed
below, in mV at the summer output and in signed codes (data, auxiliary).

==========  ========  ========  ========  =============  ========  ========  ===========
Seed        Raw data  Raw aux   Trim      Trim residual  Retrim    Residual  Level
                                codes     data, aux      codes     data      error
==========  ========  ========  ========  =============  ========  ========  ===========
alder       -2.27     +5.18     +1 -3     -0.50 -1.51    +1 +36    -0.50     +2.69
basalt      +15.66    +3.52     -7 -2     -0.50 -0.50    -7 +36    +0.51     +2.20
cinder      -22.98    -1.89     +8 +1     -1.50 +0.51    +8 +39    -1.50     +1.72
dunlin      -6.10     -4.53     +3 +2     +0.50 -0.50    +2 +40    -1.51     +2.67
egret       -26.15    +42.89    +10 -19   -0.50 -3.52    +10 +19   -0.50     -0.07
fennel      +6.22     -12.00    -3 +5     -0.50 +0.51    -3 +44    -0.50     +2.28
garnet      -13.40    -0.69     +5 0      -2.51 -0.50    +5 +39    -1.50     -4.20
heron       -24.73    -52.11    +9 +21    -0.50 -0.50    +9 +63    -0.50     -1.06
==========  ========  ========  ========  =============  ========  ========  ===========

The seeds with the trim pair at ss_cold are listed below in the same way.

==========  ========  ========  ========  =============  ========  ========  ===========
Seed        Raw data  Raw aux   Trim      Trim residual  Retrim    Residual  Level
                                codes     data, aux      codes     data      error
==========  ========  ========  ========  =============  ========  ========  ===========
alder       -1.74     +5.14     +1 -2     +1.51 -0.50    +1 +38    +1.51     +0.07
basalt      +14.99    +2.82     -5 -1     +0.51 -0.50    -5 +39    +0.51     +2.33
cinder      -24.06    -2.64     +8 +1     -0.50 +0.51    +8 +41    +0.51     +1.96
dunlin      -5.28     -3.82     +2 +1     +0.50 -1.51    +2 +41    +1.51     +0.03
egret       -25.31    +42.77    +9 -15    +1.51 -1.51    +9 +25    +2.52     +3.36
fennel      +5.38     -11.76    -2 +4     -0.50 -0.50    -2 +44    +0.51     -0.52
garnet      -13.75    -1.45     +5 0      +0.51 -1.51    +5 +40    +1.51     +2.05
heron       -25.31    -52.90    +9 +18    +1.51 +1.51    +9 +58    +2.52     +2.20
==========  ========  ========  ========  =============  ========  ========  ===========

The runs of commit 4cdc14f that follow came before the present StrongARM
and with the composed codes.

The bench as described in section 1 was run with ``make offset
CORNER=CORNER`` at every corner on the tree of commit 4cdc14f, every wire load at its
nominal value, one corner at a time on a machine shared with other work
(load average about 3), with the model's earlier rule for composing DAC
codes (model notes, section 3.5). The figures are listed below.

====================================  ========  ========  ========  ========
Figure                                tt        ss_hot    ss_cold   ff_cold
====================================  ========  ========  ========  ========
``offset.raw_offset_mv``              54.21     52.86     55.00     54.85
``offset.residual_offset_mv``         5.52      9.61      4.53      1.52
``offset.aux_level_error_mv``         15.04     15.61     27.22     14.52
``offset.data_dac_step_mv``           3.652     4.906     4.280     2.913
``offset.aux_dac_step_mv``            3.494     4.523     4.003     2.727
``offset.aux_to_data_mv_per_code``    +0.005    +0.002    +0.020    +0.004
``offset.clk_to_q_ps``                55.7      80.3      68.1      39.5
``offset.cpu_s``                      264       228       255       246
====================================  ========  ========  ========  ========

At tt the worst residual is heron's auxiliary slicer at its trim code +15,
-5.52 mV, at ss_cold fennel's at +3, +4.53 mV, and at ff_cold cinder's data
slicer, +1.52 mV. At ss_hot egret's auxiliary slicer at its trim code -6
leaves +9.61 mV, beyond the limit of 8 mV (section 4.12). The worst data
slicer in the retrim state is at 2.53, 4.55, 3.52 and 1.52 mV at tt,
ss_hot, ss_cold and ff_cold. Every lane reached ready. ``offset.aux_to_data_mv_per_code`` is the mean over 8 seeds
at tt and over 6 at ss_cold, where the data codes of alder and egret moved
between the trim and retrim states. The seeds at tt are listed below, in mV
at the summer output and in signed codes (data, auxiliary).

==========  ========  ========  ========  =============  ========  ========  ===========
Seed        Raw data  Raw aux   Trim      Trim residual  Retrim    Residual  Level
                                codes     data, aux      codes     data      error
==========  ========  ========  ========  =============  ========  ========  ===========
alder       -3.56     +4.09     +1 -1     +1.51 -2.51    +1 +24    +1.52     -3.57
basalt      +15.26    +2.55     -3 0      -0.49 +1.52    -3 +24    -0.49     -4.40
cinder      -24.36    -2.78     +7 +1     +0.51 +2.52    +7 +25    +0.51     -1.58
dunlin      -7.49     -5.88     +2 +1     +0.51 -0.50    +2 +27    +1.51     -3.61
egret       -28.21    +42.52    +8 -10    +0.51 +2.52    +8 +14    +0.51     -0.22
fennel      +5.36     -13.34    -1 +4     -1.50 -1.50    -1 +29    -1.50     -4.16
garnet      -14.65    -1.58     +5 0      +1.52 -2.50    +5 +25    +1.52     -7.64
heron       -26.18    -54.21    +8 +15    +2.53 -5.52    +8 +39    +2.53     -15.04
==========  ========  ========  ========  =============  ========  ========  ===========

The seeds at ss_cold are listed below in the same way.

==========  ========  ========  ========  =============  ========  ========  ===========
Seed        Raw data  Raw aux   Trim      Trim residual  Retrim    Residual  Level
                                codes     data, aux      codes     data      error
==========  ========  ========  ========  =============  ========  ========  ===========
alder       -3.02     +4.53     0 -1      -3.51 -3.51    +1 +25    +3.52     -9.50
basalt      +15.03    +2.40     -2 0      +2.52 +1.52    -2 +25    +2.52     -7.72
cinder      -25.11    -3.38     +6 +1     +0.51 +3.53    +6 +26    +0.51     -10.63
dunlin      -7.00     -5.41     +1 +1     -0.49 +1.51    +1 +26    +0.51     -9.84
egret       -27.19    +43.15    +7 -9     +4.53 +0.51    +6 +16    -1.50     -3.06
fennel      +5.18     -13.35    -1 +3     -3.50 +4.53    -1 +29    -2.50     -14.86
garnet      -15.05    -2.09     +3 0      +1.52 -2.50    +3 +26    +1.52     -15.33
heron       -26.77    -55.00    +6 +13    -0.49 -3.51    +6 +38    +0.51     -27.22
==========  ========  ========  ========  =============  ========  ========  ===========

``offset.residual_offset_mv`` meets its limit of 8 mV at tt, ss_cold and
ff_cold and misses it at ss_hot. ``offset.aux_level_error_mv`` is 14.52 to
27.22 mV, worst on heron at every corner, against the 8 mV that a row will
hold, with its cause in section 4.6.

2.2 Before the trim decks
-------------------------

The bench of a73b4c8, before the trim decks and the cost changes of
section 4.4, with the StrongARM whose units each have their own sign
switch (slicer notes, section 3.10) and the model's table of single-bit
shifts (section 1.4), was run with ``python3 -m benches.offset --corner
tt``. The tt
shifts of codes 1, 2, 4, 8, -1, -2, -4 and -8 were +4.20, +7.18, +11.65,
+27.98, -6.25, -10.73, -15.20 and -31.60 mV at the summer output, the steps
3.65 mV a code (data, code 16) and 3.49 mV a code (auxiliary, code 20),
the raw offset 54.25 mV, and every lane reached ready. The seeds are listed
below, in mV at the summer output and in signed codes.

==========  ========  ========  ==========  ==========  ==============  ============
Seed        Raw data  Raw aux   Data code   Aux code    Residual data   Level error
==========  ========  ========  ==========  ==========  ==============  ============
alder       -3.56     +4.09     +1          +25         +1.51           -0.54
basalt      +15.26    +2.55     -3          +25         -0.50           +1.49
cinder      -24.38    -2.77     +7          +26         +0.51           +1.35
dunlin      -7.49     -5.88     +2          +28         +1.50           -0.67
egret       -28.22    +42.54    +8          +15         +0.50           -0.14
fennel      +5.36     -13.33    -1          +30         -1.51           -1.21
garnet      -14.65    -1.58     +5          +26         +1.51           -4.70
heron       -26.20    -54.25    +8          +41         +2.52           -10.53
==========  ========  ========  ==========  ==========  ==============  ============

offset.residual_offset_mv, then over the data slicers alone, is 2.52 mV
(heron) and offset.aux_residual_mv (now ``offset.aux_level_error_mv``)
10.53 mV (heron, whose auxiliary pair carries +29.16 and -15.26 mV of
delvtrand), in 987 s of CPU time. The other corners are given by the
sign-off run (datasheet, section 4).

2.3 With one source node a bank
-------------------------------

The bench before the DAC table of section 1.4, with a linear DAC in the
model, was
run at every corner with the StrongARM of the previous form, with the
cell netlists frozen into one file and named through ``SIGNOFF_NETLIST``.
The StrongARM was the one with its DAC on one never-parked bias and a
gm-tracking step, and every cell that the bench uses had the netlist of the
runs of section 2.4, so the raw offsets, the clock-to-output delay and the
interpolator phases came out the same. The figures are listed below.

==================================  ========  ========  ========  ========
Figure                              tt        ss_hot    ss_cold   ff_cold
==================================  ========  ========  ========  ========
offset.raw_offset_mv                54.40     52.82     55.08     55.13
offset.residual_offset_mv           8.54      5.58      6.53      10.59
offset.aux_residual_mv              19.32     10.82     28.46     21.88
offset.data_dac_step_mv             3.88      4.89      5.00      3.16
offset.aux_dac_step_mv              3.77      4.83      4.76      3.02
offset.aux_to_data_mv_per_code      0.000     0.001     +0.047    0.000
offset.clk_to_q_ps                  50.3      76.8      61.9      37.8
offset.cpu_s                        853       852       733       805
==================================  ========  ========  ========  ========

The CPU time at ss_cold is that of the first run there, which ran every
deck (section 4.4). The run that gave the other figures ran only the decks
that had changed since, and printed 480 s. The runs at ss_hot and ff_cold
came before the fix of section 4.9, and their figures after the trainings
were read from stderr.

Every lane reached ready at every corner, after 1595 to 2063 word clocks
at tt, ss_hot and ff_cold and 1876 to 3472 at ss_cold. The seeds at
ss_cold are listed below, in mV at the summer output and in signed codes.
The level error is the auxiliary threshold less its trained level.

==========  ========  ========  ==========  ==========  ==============  ============
Seed        Raw data  Raw aux   Data code   Aux code    Residual data   Level error
==========  ========  ========  ==========  ==========  ==============  ============
alder       -3.11     +4.47     +1          +22         -3.52           -0.29
basalt      +15.00    +2.36     -3          +23         +2.51           +1.22
cinder      -25.16    -3.39     +5          +25         -2.51           -1.63
dunlin      -7.08     -5.49     +1          +25         -6.53           -3.47
egret       -27.37    +43.15    +5          +15         -4.53           +3.20
fennel      +5.15     -13.40    -1          +26         +1.51           -4.13
garnet      -15.10    -2.11     +3          +24         -5.53           -10.67
heron       -26.82    -55.08    +5          +35         -3.51           -28.46
==========  ========  ========  ==========  ==========  ==============  ============

The residual at ss_cold is 6.53 mV, at dunlin, within the limit of 8 mV.
The level errors of garnet and heron are 2.2 and 6.0 auxiliary steps
(section 4.6). The seeds at tt are listed below in the same way.

==========  ========  ========  ==========  ==========  ==============  ============
Seed        Raw data  Raw aux   Data code   Aux code    Residual data   Level error
==========  ========  ========  ==========  ==========  ==============  ============
alder       -3.66     +4.03     +1          +23         -7.54           +2.73
basalt      +15.28    +2.50     -4          +24         +5.53           +1.67
cinder      -24.46    -2.80     +6          +24         -8.54           +1.58
dunlin      -7.60     -5.98     +2          +25         -7.54           +2.60
egret       -28.47    +42.63    +7          +13         -6.54           0.00
fennel      +5.35     -13.45    -1          +27         +6.53           +2.01
garnet      -14.74    -1.60     +4          +24         -8.54           -4.49
heron       -26.25    -54.40    +7          +38         -3.52           -19.32
==========  ========  ========  ==========  ==========  ==============  ============

The residual at tt is 8.54 mV, at cinder and garnet, 0.54 mV beyond the
limit, as in the earlier run. At ff_cold it is 10.59 mV, at garnet with
data code +4, against 9.56 mV at code +5 in the earlier run. The step from
the threshold is 10% larger than the one taken against the compressed line
(section 4.8), so the model asks for smaller codes, which move the
threshold less than their share of the step (section 4.5). At ss_hot the
worst level error is heron's, -10.82 mV, and at ff_cold heron's, -21.88
mV.

2.4 Earlier runs
----------------

The runs below came before the changes of sections 4.7 and 4.8, so their
DAC steps are those taken against the compressed line. The summer and
StrongARM netlists were those of the DAC and summer revisions under way at
the time, with the DAC that section 4.1 describes. The figures at each
corner are listed below.

=========  ========  ==========  =========  =========  ===========  =======
Corner     Raw (mV)  Residual    Data step  Aux step   clk to qd    CPU (s)
                     (mV)        (mV/code)  (mV/code)  (ps)
=========  ========  ==========  =========  =========  ===========  =======
tt         54.40     8.54        3.59       3.53       50.3         781
ss_hot     52.82     5.58        4.44       4.47       76.8         503
ss_cold    55.08     none        4.80       4.60       61.9         358
ff_cold    55.13     9.56        2.88       2.80       37.8         519
=========  ========  ==========  =========  =========  ===========  =======

At ss_cold the logic ended its bring-up on the lane of garnet and heron with
an adaptation failure, no code at a rail, so the bench stopped before the
residual deck (section 4.7). The raw offset is the worst over the sixteen
slicers and the residual the worst over the eight data slicers, each as a
magnitude. At tt and ss_hot the front-end deck ran without the 10 Gohm node
shunts that it now carries for the operating point at -40 C.

The seeds at tt are listed below, in mV at the summer output and in signed
codes.

==========  ========  ========  ==========  ==========  ==============
Seed        Raw data  Raw aux   Data code   Aux code    Residual data
==========  ========  ========  ==========  ==========  ==============
alder       -3.66     +4.03     +1          +24         -7.54
basalt      +15.28    +2.50     -4          +25         +5.53
cinder      -24.46    -2.80     +7          +26         -3.51
dunlin      -7.60     -5.98     +2          +27         -7.54
egret       -28.47    +42.63    +8          +14         -1.51
fennel      +5.35     -13.45    -2          +29         +3.52
garnet      -14.74    -1.60     +4          +26         -8.54
heron       -26.25    -54.40    +7          +41         -3.52
==========  ========  ========  ==========  ==========  ==============

The residual at tt is 8.54 mV, 0.54 mV beyond the limit, at garnet, and at
ff_cold 9.56 mV. The
small codes move the threshold far less than the step at code 16 gives
(section 4.5). The residual staircase has 1 mV steps, so each residual is
known to plus or minus 0.5 mV.

3. Check against slow ramps
===========================

The readings of section 1.3 were checked once at tt against slow ramps on
four slicers, with the summer and StrongARM netlists as they stood about 10
minutes before the runs of section 2 (the StrongARM DAC was being revised).
Two paths were ramped: heron of section 1.1, and a path with data_p at +15
mV, aux_n at -10 mV and no other mismatch, at an input common mode of 516
mV. Each ramp moves the summer input over 80 clock cycles, about 0.07 mV of
summer output a cycle, once up and once down, and the ramp threshold is the
mean of the two. The thresholds at the summer output are listed below in mV.

======================  ========  ==========  ============  ===========  ============
Slicer, code 0          Ramp up   Ramp down   Ramp mean     Readings     Difference
======================  ========  ==========  ============  ===========  ============
heron data              -19.97    -19.96      -19.96        -19.67       +0.29
heron auxiliary         -48.24    -48.23      -48.23        -47.84       +0.39
+15/-10 mV path, data   -16.99    -16.98      -16.98        -16.46       +0.52
+15/-10 mV path, aux    -11.73    -11.72      -11.72        -11.38       +0.34
======================  ========  ==========  ============  ===========  ============

The readings agree within 0.52 mV, and all four lie above the ramp. Read
without holding each level for a second cycle, the same four differed by
+0.50 to +0.67 mV, and other orders of the levels moved them by up to about
1.3 mV.

At a code other than 0 the readings do not hold. The fennel data slicer at
code -3, with its auxiliary slicer at code 53, reads a threshold of 14.3 mV
above its summer offset, while a staircase of latched decisions in 2 mV
steps puts it between -1.5 and +2.4 mV. The DAC steps and the residual are
therefore read from latched decisions (sections 1.4 and 1.6).

4. Design failures
==================

4.1 Readings at a DAC code other than 0
---------------------------------------

The present DAC switches each unit to both integration nodes and selects
the side by connecting that bank's sources to the tail, so the idle bank's
sources float. The reading at 0.75 vdd misses the DAC's effect, by 14 mV at
code -3 in the case of section 3. The likely cause is the charge that the
floating sources share with the integration nodes when the tail turns on,
which moves xp minus xn early in the evaluation in a way that the later DAC
current undoes. It has not been traced further. With the DAC steps read that
way (1.87 mV a code at code 16 and 1.97 mV at code 40 at tt), the trim codes
that the logic found on the model left residuals beyond 14 mV on four of the
eight seeds.

Fixed. The DAC steps and the residual are read from latched decisions on
rising staircases.

4.2 First evaluation after the operating point
----------------------------------------------

The first evaluation after the operating point read up to 2 mV away from
the same level read a few cycles later, at one slicer of two. The slicer's
state at the operating point (tail node and latch) is not the one that a
previous evaluation leaves.

Fixed. The first cycle of every deck is not read.

4.3 Memory of the previous input
--------------------------------

A reading moves by about a tenth of the change of the summer output from
the previous cycle, so the thresholds of section 3 moved by up to 1.3 mV
with the order of the levels. In cal state the summer output hardly moves
between cycles, as on a slow ramp.

Fixed. Each raw level is held for two cycles and read on the second, and the
residual staircase moves by 1 mV a cycle.

4.4 CPU time
------------

Section 3.5 of the Cinra architecture gives the bench 700 CPU seconds a
run in CI, where it runs five times. ``make offset CORNER=tt`` at a73b4c8
took 379 CPU s on an otherwise idle machine. Its decks are listed below
with the wall time of each single-threaded run, two at a time, against
those of the tree of commit 4cdc14f (``make offset CORNER=tt``, section 2.1), where
the slicer decks give their ngspice analysis time.

=====================================  ========  =====================================  ========
Deck at a73b4c8                        Time (s)  Working tree                           Time (s)
=====================================  ========  =====================================  ========
operating points                       1.9       operating points                       1.7
front end, 16 ac and 1 noise           12.6      front end, with nodesets               1.6
interpolator phases (blocks bench)     25.5      interpolator phases (blocks bench)     21.1
raw, 8 paths, 9 cycles                 36.0      raw, 8 decks of 9 cycles               16.9
step, 1 path, 78 cycles                20.6      dac, 5 decks of 43 cycles              52.5
second step, 2 paths, 33 cycles        19.9      none
bits, 4 paths, 43 cycles               55.7      in the dac decks
four trainings in Icarus               33.1      four trainings in Icarus               31.7
residual, 8 paths in 2 decks, 62 cyc.  180       residual, 8 decks of 43 cycles         86.3
none                                             trim, 8 decks of 23 cycles             50.1
=====================================  ========  =====================================  ========

The bench now prints ``offset.cpu_s`` of 264 s at tt, with the trim
decks of section 1.6 added, and 228, 255 and 246 s at ss_hot, ss_cold and
ff_cold. The levers and their effect are listed below.

* The front-end deck solved every one of its 17 operating points from zero,
  about 450 Newton iterations each with gmin stepping, in 10.4 s of its
  10.6 s. With the code 0 point as nodesets (section 1.7) each point takes
  about 5 iterations and the deck 1.2 s of CPU. Against the deck of
  a73b4c8 the responses of all 16 codes agree within 1.3e-7 dB and
  3e-7 degrees, and the noise is the same to seven digits.
* The operating point of a slicer deck failed in the direct Newton run and
  often in dynamic and true gmin stepping before source stepping found it.
  In the trim deck of eight paths it took 3393 iterations and 28.3 s.
  Source stepping alone took 197 iterations and 2.0 s to the same point,
  every node within 30 uV, and the raw deck of eight paths fell from 35.4
  s to 25.0 s. A nominal path's point as nodesets halved the iterations
  (1923 to 944 on a residual half) and was not used.
* A deck steps at the union of its paths' events, so its time points grow
  with its paths. The trim deck of eight paths took 78.1 s, and the same
  eight paths as eight decks 51.5 s, with every threshold the same. The
  step path merged into the deck of bit paths took 77.8 s against 76.3 s
  for the two decks, so every path now has a deck of its own, and the
  decks run two at a time.
* The second step deck measured the data threshold at code +16 again, with
  the auxiliary slicer at +20 and +40. ``offset.aux_to_data_mv_per_code``
  now comes from the seeds (section 1.4), and the deck is gone.
* The residual staircases take 1 mV steps only within 8 mV of zero and
  3 mV steps only within 12 mV of the level (section 1.6), so a retrim
  path holds 43 cycles against 62. The step path holds 41 levels with 2 mV
  steps where its thresholds lie, against 76 levels of 2 mV.
* A maximum step of 4 or 5 ps moved decisions (section 4.11), so the step
  stays at 2 ps.
* The phase deck repeats the blocks bench's. Benches share no results, and
  the model's alignment and so the trained levels rest on its table of 64
  codes, so it stays.
* The six table decks replaced the dac group (section 1.4). At tt with
  the unit cells (section 2.1) they took 482 s of ngspice analysis against
  226 s for the dac group of commit e31089d, and the bench took 1196 CPU s
  against 970 s, both run on one machine with a load average of 4 to 6.
  The bench of commit f953bfc took 344 CPU s at tt in CI (datasheet,
  section 7), about 2.8 times less than the 970 s there, which puts the
  present bench at about 420 CPU s in CI against the 700 s of its budget.
  The later runs of section 2.1, at a load average of 6 to 7, took 1481 s
  at tt and 1737 s at ss_cold, with the table decks at 742 and 864 s. The
  ss_cold run's raw and residual decks, which did not change, took 133
  and 444 s against 68 and 302 s at tt, and the bench of commit f953bfc
  took 349 CPU s at ss_cold in CI.

4.5 Residual set by the DAC near code 0
---------------------------------------

At tt the trim codes that the logic found on the model, with one DAC step of
3.59 mV a code, left up to 8.54 mV. Code +1 moved alder's data threshold by
-3.9 mV, the wrong way, code +2 moved dunlin's by +0.1 mV, and code +4 moved
garnet's by +6.2 mV, against +3.6, +7.2 and +14.4 mV for the step at code
16. The kickback of the auxiliary slicer at its trained level has not been
separated from the DAC's own effect. It is not small. On the step path at
tt the data slicer's threshold at code +16 was 57.4 mV with the auxiliary
slicer at code +20 and 53.9 mV with it at code +40, and at ss_hot 71.0 mV
and about 78 mV with the auxiliary slicer at +20 and +30.

Open. The DAC is not monotonic near code 0. The model holds one step a
slicer, so the logic trims on the model to codes that the DAC does not
honour. A DAC whose small codes move the threshold by their share of the
step, or a model that takes the threshold of every code, would remove it.

The bench now prints the shift per auxiliary code (section 1.4). At ss_cold
the data threshold at code +16 was 79.50 mV with the auxiliary slicer at
+20 and 80.45 mV at +40, so ``offset.aux_to_data_mv_per_code`` is +0.047
mV a code, one staircase step over 20 codes. At tt, ss_hot and ff_cold
both thresholds fell in the same 1 mV step (at 61.66 mV at tt), and the
figure is 0.000 or 0.001 mV a code. None differs from zero by more than the
resolution of plus or minus 0.05 mV a code. The tt and ss_hot figures above
were taken on an earlier revision of the DAC with 2 mV steps.

The second step deck is gone (section 4.4), and the figure now comes from
the seeds whose data code is the same in the trim and retrim states
(section 1.4). It is +0.005 mV a code at tt and +0.020 mV a code at
ss_cold (section 2.1).

4.6 Auxiliary level error
-------------------------

The auxiliary thresholds at their trained codes were first read as in
section 1.3, which section 4.1 shows does not hold away from code 0, so the
level error was not measured.

Fixed in method. Each retrim deck holds a staircase of latched decisions
around the trained level (section 1.6). A first staircase of
plus and minus 14 mV in 1 mV steps did not reach heron's threshold at
ss_cold, and one of plus and minus 28 mV in 2 mV steps found it at its
lower end, so the staircase spans plus and minus 42 mV. Above about 148 mV
the summer no longer follows its input at ss_cold, so the staircase there
goes on with the slope of the top of the step path's transfer. A straight
line of the nominal gain there asked for less input than the transfer's
top point, so the staircase fell and the bench stopped.

Open. ``offset.aux_level_error_mv`` is 15.04 mV at tt and 27.22 mV at
ss_cold (section 2.1), against 8 mV. Every error is negative, so every
auxiliary threshold at its trained code lies below the level that the
model gives that code. Two causes were found in the runs of section 2.1.

The first is the model's step for the upper bits. The model adds the
measured shifts of a code's four low bits and takes the rest of its
magnitude at the table's own step, the mean shift of codes +8 and -8 over
8 (model, ``codes.dac_shift_mv``). The DAC moves the threshold less for a
positive code than for a negative one, +27.97 mV at code +8 against -31.60
mV at -8 at tt, 3.497 and 3.950 mV a code, and every trained level code is
positive. The model therefore gives a code from 16 to 31 16 times 0.226 mV
(3.62 mV) more than the DAC does, and a code from 32 to 47 7.25 mV more. At
ss_cold the DAC also compresses: code +20 of the step path moves the
threshold by 80.1 mV, 4.003 mV a code, against 4.232 mV a code at +8, so
the codes from 16 to 31 lose 4.0 mV to the mean step and more to the
compression.

The second is the seed's own DAC. With the first share taken out, six
seeds at tt lie within 2.1 mV of their levels, while garnet is 4.0 mV and
heron 7.8 mV below, 5% and 6% of their shifts. Garnet's auxiliary pair
carries +5.93 and +13.73 mV of ``delvtrand`` and heron's +29.16 and -15.26
mV, so their input pairs run at another current and gm than the nominal
pair of the table. At ss_cold the rest is -3.7 to -6.6 mV on five seeds,
from the compression, and -10.9, -11.3 and -19.2 mV on fennel, garnet and
heron. The single-bit shifts do not add up exactly either. At tt code +20
(16 and 4) gives the upper bit 3.64 mV a code and codes +24 to +29 (16 and
8 or more) about 3.50 mV a code.

The bench gives the model the measured single-bit shifts as they are and
cannot change the model's step for the upper bits. Two such steps were
tried on copies of the model, with ``python3 -m benches.offset`` on the
commit 4cdc14f otherwise, and the lanes trained again. The results are
listed below in mV.

==============================================  ===========  ===========  ===========  ===========
Upper-bit step of the model                     Level error  Level error  Residual     Residual
                                                tt           ss_cold      tt           ss_cold
==============================================  ===========  ===========  ===========  ===========
mean of codes +8 and -8 over 8 (present)        15.04        27.22        5.52         4.53
code +8 over 8 for positive codes, -8 for       10.53        21.24        3.53         4.53
negative ones
code +20 of the step path less code +4, over    15.05        not run      5.52         not run
16
==============================================  ===========  ===========  ===========  ===========

With a step for each sign the six seeds of typical mismatch at tt lie
within 1.6 mV of their levels, garnet 4.7 mV and heron 10.5 mV below at
code +41, and heron's trim code becomes +16, which leaves 3.53 mV. At
ss_cold garnet (-15.4 mV) and heron (-21.2 mV) stay far beyond 8 mV, and
five of the other six lie between -4.8 and -10.3 mV. A model with each
slicer's own DAC gain, or a table of the upper bits measured at the
trained codes, would be needed to meet 8 mV. The logic does not measure a
slicer's DAC gain, and the bench gives the model nominal tables only.

Fixed in the model. The model now reads every code from the table
measured over the codes in use (section 1.4 and model notes, section 1.4),
so the level error judges the DAC at each seed's own code and not a
composition. On the same netlists at tt the worst level error fell from
20.56 mV (heron, code +54, composed) to 4.20 mV (garnet, code +39), and
heron's from -20.56 to -1.06 mV (section 2.1). What is left is each seed's
own DAC gain against the nominal table and the difference between the
table's searches and the residual decks' staircases, about 2 mV.

4.7 Adaptation failure at ss_cold
---------------------------------

At ss_cold the logic, trained on the model with the raw offsets of garnet
(even) and heron (odd), ended in adapt_fail when adapt reached its limit of
40000 word clocks, with tap1 at 3 and 3, tap2 at -3 and -2, and the levels
at 25 and 37. Trained again from the same figures and offsets, it ended the
same way with the same codes. No code was near a rail, and every code sat
at the value that the pulse asks for. pi_align was 32, 7.1 ps after the
data instant, where the model's pulse gives h1 of 2.86 tap codes, h2 of
-2.90 tap codes and levels of 24.9 and 36.4 DAC codes.

Adapt ends when a window of 256 word clocks holds a step up and a step down
of every one of the six codes and no code spans more than two codes. The
windows were taken end to end. Five of the six optima lay within 0.15 code
of a whole code, where the votes nearly balance and a code steps only when
noise carries its counter to 16. At the auxiliary phase the pre-cursor is
8.2 mV (7.3% of h0), so the error sign follows the next bit on most votes
and little noise is left to do so. After the first 1000 word clocks of
adapt every code stayed within three values, and over the next 39000 tap1_e
stepped 96 times and dac_ae 88 times. Of the 39736 windows of 256 word
clocks that end on a word clock, 530 met the condition, and none of the 156
windows taken end to end did. The other three lanes at ss_cold needed 2920
to 7818 word clocks, against 1612 to 2450 at the other corners.

Fixed in the sequencer. The window now ends on every word clock. For every
code the sequencer counts the word clocks since its last step up and since
its last step down, and it keeps the span of every code since the last
excursion beyond two codes. Adapt ends on the first word clock at which
every code has stepped both ways within the last 256 word clocks and no
code has spanned more than two codes for at least 256 word clocks. Length,
span and rail are those of the logic notes, and the condition is tested on
every word clock instead of every 256th. The sequencer takes 84 more
flip-flops (1031 in all, 7529 generic cells from Yosys against 6980).

Trained again on the same figures and offsets, the lane was ready after
2913 word clocks, with the codes above and tap2 at -3 and -3. On the
figures of the earlier runs at tt, ss_hot and ff_cold the same lane was
ready after 1955, 1802 and 2061 word clocks, against 2450, 1802 and 2061
before. The logic bench passes, with ready after 2250 word clocks. The
planted tap 1 sign fault still makes it report five failures, and with the
tap 2 weight reversed in the model the lane ends in adapt_fail with tap 2
at its rail after 1648 word clocks.

4.8 DAC steps referred to a compressed line
-------------------------------------------

The DAC steps were first taken as each threshold less the intercept of a
line fitted through the step path's summer output over its whole
staircase, 10 mV to 160 mV. The summer compresses over that range. At 120
mV its output fell short of the line through its lower part by 4.7 mV at
tt and 8.5 mV at ss_hot, so the intercept came out at 3.1 to 7.2 mV on a
path without mismatch, and each step was low by that intercept over its
code. The step decks of the earlier runs (section 2) were read again, and
the intercepts and steps are listed below in mV and mV a code.

=========  ==========  =============  ============  ============  ===========
Corner     Intercept   Data step,     Data step,    Aux step,     Aux step,
                       intercept      threshold     intercept     threshold
=========  ==========  =============  ============  ============  ===========
tt         4.65        3.59           3.88          3.53          3.77
ss_hot     7.22        4.44           4.89          4.47          4.83
ss_cold    3.13        4.80           5.00          4.60          4.76
ff_cold    4.39        2.88           3.16          2.80          3.02
=========  ==========  =============  ============  ============  ===========

Fixed. The step is the threshold over its code (section 1.4). The residual
deck fits its line over the data staircase alone, and the auxiliary
staircase follows the step path's measured transfer (section 1.6). With
the steps from the thresholds in the figures of the earlier runs at ss_hot
and ff_cold, the lane of garnet and heron was ready after 2063 and 2047
word clocks.

4.9 Figures printed on stderr
-----------------------------

In the run at ss_hot of section 2.1 every line after the trainings, the
residual among them, went to stderr. The trainings run in two threads, and
each Icarus run swaps sys.stdout for sys.stderr while it lasts. When two
swaps overlap, the one that ends last restores the stream that the other
had set, so sys.stdout stays on stderr for the rest of the bench.

Fixed. The bench prints its figures on the stream that it started with.

4.10 Residual without the auxiliary slicers
-------------------------------------------

``offset.residual_offset_mv`` was the worst over the eight data slicers
alone. The auxiliary slicers, which the logic trims and then sets to their
levels, were read only at their levels, where the level error (section
4.6) and not their trim sets the threshold.

Fixed. The training returns the codes that the trim state left, and a
group of trim decks holds every seed at those codes (section 1.6). The
residual is the worst over the data slicers in the retrim state and the
auxiliary slicers in the trim state. The level error is printed as
``offset.aux_level_error_mv`` (formerly ``offset.aux_residual_mv``).

4.11 Maximum time step
----------------------

The slicer decks run at a 2 ps maximum step, and in a 3.5 ns window of a
residual deck of a73b4c8 (four paths) the step was at that limit for most
of the 2109 time points. The deck of single-bit codes of the run of a73b4c8
at tt was run again at 1, 4 and 5 ps. At 1 ps every decision was that of 2
ps, and the summer samples moved by less than 0.1 mV. At 4 ps two of the
eight shifts moved by one 1.5 mV step (codes -1 and -8) and at 5 ps one
(code -4), and at 5 ps one auxiliary level of a residual deck moved by one
3 mV step. The raw offsets read at 5 ps moved by up to 0.30 mV. A 5 ps step
took the analysis time of the residual half from 90 s to 51 s.

Not used. The step stays at 2 ps, where the decisions are those of 1 ps.

4.12 Auxiliary trim residual at ss_hot
--------------------------------------

At ss_hot (section 2.1) egret's auxiliary slicer, with a raw offset of
+39.77 mV, is trimmed to code -6 and left at +9.61 mV. On the model that
code leaves +3.60 mV, since the model adds the single-bit shifts of codes
-4 and -2, -21.06 and -15.11 mV. In the circuit the two bits together
shift the threshold by -30.16 mV, 6.0 mV less. Every single-bit shift of a
negative code is larger than that of its positive code, by 3.2 to 6.1 mV
at ss_hot (-9.12 against +5.89 mV at code 1), so part of each negative
shift belongs to the sign switch and is counted once for each bit of the
code. Fennel's auxiliary slicer at code +3 is left at +5.57 mV against
+2.28 mV on the model, so the shifts of positive bits do not add up either.

The bench measures the circuit at the codes that the logic found on the
model, as the specification asks, so the residual follows the model's
table wherever the DAC's bits do not add up. The model now holds the
negative codes' own part once a code and takes the upper bits at the step
of code 8 of each sign (model notes, section 3.5). With that rule egret's
auxiliary slicer trims to code -7 and keeps +2.52 mV, and the worst
residual at ss_hot is fennel's auxiliary slicer at code +3, 5.57 mV
(``make offset CORNER=ss_hot``, commit 7f4260f).

4.13 Netlists rewritten during a run
------------------------------------

The decks include the cell netlists of build/netlists by name, so a
netlist written again while the bench runs changes the cells between one
deck and the next. A run at tt on the working tree of commit e31089d with
the measured tables took its tables with one summer and CTLE and its trim
decks with another, netlisted during the run. Every slicer's DAC step fell
from about 3.5 to about 2.5 mV a code between the two, so heron's
auxiliary slicer, trimmed on the model to code +15, lay 16.9 mV below its
offset's cancellation in the trim deck and the bench stopped at its 14 mV
staircase. A staircase at code 15 on heron's path with the later cells
alone gave the same -16.9 mV.

Fixed in procedure. A run by hand whose figures go into these notes
freezes the cell netlists into one file and names it through
``SIGNOFF_NETLIST``, as sign-off does (section 2.1), so every deck of the
run sees one set of cells.

