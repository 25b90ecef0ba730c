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
measures what is left at the codes that the logic found. It is run as
``python3 -m benches.offset --corner CORNER`` and prints
``offset.raw_offset_mv``, ``offset.residual_offset_mv``,
``offset.aux_residual_mv``, the two DAC steps,
``offset.aux_to_data_mv_per_code``, the slicer's clock-to-output delay,
``offset.seeds`` and ``offset.cpu_s``.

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

1.2 Slicer deck
---------------

Every seed path is simulated side by side in one deck, and a mismatch-free
path for the DAC steps in a second. A path holds a ``bias`` cell with its own 20 uA
reference, a two-inverter clock driver, a ``summer`` with both taps at code
0, a data and an auxiliary ``strongarm`` with their ``sr_latch`` cells and
the lane's latch loads, and 1 fF of wire on each net between blocks. Both
slicers of a path are clocked by the same edge, as in the retrim state with
pi_code aligned. The summer inputs sit at the CTLE output common mode, which
an operating point of ``rx_term`` and ``ctle`` gives with cal_en set. The
same operating-point deck gives a nominal summer's gain and tap weights. The
transient starts from the operating point, so every bias is settled, and
runs at a 2 ps maximum step.

The summer input changes once a clock cycle, between edges. The first cycle
is never read, because the first evaluation after the operating point differs
from the later ones (section 4.2). The summer output is read 2 ps before each
clock edge.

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

1.4 DAC steps
-------------

Away from code 0 the readings of section 1.3 miss the DAC's effect (section
4.1), so the steps come from latched decisions. A mismatch-free path with its
data slicer at code +16 and its auxiliary slicer at code +20 is driven with a
summer output rising from 10 mV to 160 mV in 2 mV steps, one cycle a level.
Each slicer's decision is read from its latch at the next clock edge, and
its threshold lies between the levels of the last decision 0 and the first
decision 1, counted as on a slow ramp. A nominal slicer's threshold at code 0
is zero at the summer output by symmetry, so each threshold over its code is
the step. The summer's line fit is not used here, because the summer
compresses over this staircase (section 4.8). The auxiliary step is taken at
code 20 because the summer output stops rising at about 135 mV at ss_hot,
where code 30 put the threshold beyond it.

The auxiliary slicer's code also moves the data slicer's threshold (section
4.5). A second deck holds two mismatch-free paths with the data slicer at
code +16, one with its auxiliary slicer at code +20 and one at code +40. The
data slicer's staircase rises in 1 mV steps over plus and minus 15 mV about
the data threshold of the first deck, 33 cycles in all. The difference of
the two data thresholds over the 20 codes between them is printed as
``offset.aux_to_data_mv_per_code``. It gates nothing. With 1 mV steps it is
known to plus or minus 0.05 mV a code.

1.5 Training
------------

The link model is built from this bench's own front-end deck (pads to even
summer output for every CTLE code with both summers and their slicers as
load, and the output noise at code 15, the noisiest code), the tap weights
of the operating-point deck, the interpolator phases of the blocks bench's
phase deck, and the DAC steps and clock-to-output delay of the slicer deck.
The model takes the small-signal response of every code. Each lane's four
raw offsets are loaded into the model's lane object, and the logic is
brought up from reset in Icarus to ready. The trained codes dac_de, dac_do,
dac_ae and dac_ao are those after the retrim state, in which cal_en is set,
the taps are at zero, pi_code is aligned and the auxiliary slicers are at
their trained levels.

1.6 Residual
------------

The same seeds are simulated again with the trained codes, the auxiliary
slicers at their trained levels. The summer output rises from -14 mV to
+14 mV in 1 mV steps, one cycle a level, and the data slicer's decision is
read from its latch at the next clock edge. The threshold lies between the
levels of the last decision 0 and the first decision 1, counted as on a slow
ramp, and the residual offset is that threshold less the summer offset. The
summer offset is the intercept of a line fitted over this staircase alone.
The residual is held to 8 mV.

After the data staircase the summer output jumps to 42 mV below the
auxiliary slicer's trained level, holds there for one cycle that is not
read, and rises to 42 mV above it in 3 mV steps, 30 cycles in all. The
trained level is the level that the model gave the trained code, that is,
the model's shift of the trained code (section 1.7) plus the slicer's raw
offset. Near
the level the summer compresses by a few mV (section 4.8), so the summer
inputs of this staircase come from the step path's measured transfer,
scaled by the ratio of the seed's summer gain to the nominal one. The
auxiliary threshold less the summer offset less the trained level is the
level error, known to plus or minus 1.5 mV, and ``offset.aux_residual_mv``
is its worst magnitude over the seeds. No limit applies to it. A data
residual beyond 14 mV or a level error beyond 42 mV ends the bench with the
seed and slicer named.

1.7 DAC table
-------------

The DAC's single-bit codes do not move the threshold by their shares of the
step (slicer notes, section 3.10), so a third deck measures them. Four
mismatch-free paths hold their data and auxiliary slicers at codes +1 and
+2, +4 and +8, -1 and -2, and -4 and -8, on summer outputs that rise from
-12 mV to +48 mV (negative codes from -48 mV to +12 mV) in 1.5 mV steps, 41
cycles. Each threshold is read from latched decisions as in section 1.4 and
is its code's shift, since a nominal slicer's code 0 threshold is zero. The
eight shifts go into the model's figures (``dac_bits_mv``) for the data and
auxiliary slicers alike, and the model adds the shifts of a code's four low
bits to the step times the rest of its magnitude. The deck prints the
shifts as a comment line.

2. Results
==========

Every figure below is from the schematic, from ``python3 -m benches.offset
--corner CORNER`` with every wire load at its nominal value.

2.1 Present bench
-----------------

The bench as described in section 1, with the StrongARM whose units each
have their own sign switch (slicer notes, section 3.10) and the model's
table of single-bit shifts (section 1.7), was run at tt by hand. The tt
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

offset.residual_offset_mv is 2.52 mV (heron) and offset.aux_residual_mv
10.53 mV (heron, whose auxiliary pair carries +29.16 and -15.26 mV of
delvtrand), in 987 s of CPU time. The other corners are given by the
sign-off run (datasheet, section 4).

2.2 With one source node a bank
-------------------------------

The bench as described in section 1, with a linear DAC in the model, was
run at every corner with the StrongARM of the previous form, with the
cell netlists frozen into one file and named through ``SIGNOFF_NETLIST``.
The StrongARM was the one with its DAC on one never-parked bias and a
gm-tracking step, and every cell that the bench uses had the netlist of the
runs of section 2.3, so the raw offsets, the clock-to-output delay and the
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

2.3 Earlier runs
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

Section 3.5 of the Cinra architecture gives the bench 4 CPU minutes a run.
The run at tt took 781 s of CPU. The time of each deck is listed below, as
the wall time of each single-threaded run, one at a time, on a shared
machine.

===================================  =========
Deck                                 Time (s)
===================================  =========
front end, 16 AC and 1 noise         280
raw, 8 paths, 9 cycles               86
DAC steps, 1 path, 78 cycles         45
interpolator phases (blocks bench)   59
residual, 8 paths, 31 cycles         228
four trainings in Icarus             74
operating points                     3
===================================  =========

Open. At tt every AC analysis of the front-end deck starts from a new
operating point that needs gmin stepping, and the deck takes 280 s there
against 24 s at ss_hot. The staircase decks of sections 1.4 and 1.6 cost
more than readings would. A residual staircase of plus and minus 10 mV
would save about 60 s.

The second step deck and the auxiliary staircase of section 1.6 add to
this. In the first run at ss_cold, which ran every deck with the level
staircase of section 4.6 in 1 mV steps and the same number of cycles, the
second step deck (2 paths, 33 cycles) took 43 s and each half of the
residual deck (4 paths, 61 cycles) about 195 s, and the bench took 733 s of
CPU. At tt the same decks took 38 s and 258 and 225 s, the front-end deck
28 s, and the bench 853 s. The bench took 852 s at ss_hot and 805 s at
ff_cold.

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

4.6 Auxiliary level error
-------------------------

The auxiliary thresholds at their trained codes were first read as in
section 1.3, which section 4.1 shows does not hold away from code 0, so the
level error was not measured.

Fixed in method. The residual deck now holds a staircase of latched
decisions around each trained level (section 1.6). A first staircase of
plus and minus 14 mV in 1 mV steps did not reach heron's threshold at
ss_cold, and one of plus and minus 28 mV in 2 mV steps found it at its
lower end, so the staircase now spans plus and minus 42 mV in 3 mV steps.
Above about 148 mV the summer no longer follows its input at ss_cold, so
the staircase there goes on with the slope of the top of the step path's
transfer. A straight line of the nominal gain there asked for less input
than the transfer's top point, so the staircase fell and the bench stopped.

At ss_cold (section 2.1) six of the eight level errors lie within 4.2 mV,
less than one auxiliary step of 4.76 mV. Garnet's is -10.67 mV and heron's
-28.46 mV. Both auxiliary slicers' thresholds moved less than the trained
code times the step of the nominal path would give, by 9% at code +24 and
17% at code +35. Heron's slicer, whose raw offset of -55.08 mV comes from
input devices 44 mV apart in ``delvtrand``, needs the highest code of the
eight. On the model the logic sets each level code so that the model's
level meets h0, so at that code heron's auxiliary threshold in the circuit
lies 28 mV below h0. The model holds one auxiliary step for every slicer
and does not see it.

At tt heron's error is -19.32 mV at code +38 (14% less than the code
times the step) and garnet's -4.49 mV, and the other six lie within 2.8 mV.
Heron's is the worst at every corner, -10.82 mV at ss_hot (code +28) and
-21.88 mV at ff_cold (code +47).

Open. ``offset.aux_residual_mv`` is 19.32, 10.82, 28.46 and 21.88 mV at tt,
ss_hot, ss_cold and ff_cold. A DAC whose step does not depend on the input pair's mismatch, or a
model with each slicer's own step, would reduce it.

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
