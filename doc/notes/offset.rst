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
``offset.raw_offset_mv``, ``offset.residual_offset_mv``, the two DAC steps,
the slicer's clock-to-output delay, ``offset.seeds`` and ``offset.cpu_s``.
The auxiliary slicers' threshold error against their trained levels is not
measured (section 4.6).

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
is the summer offset by symmetry, so each threshold less the summer offset,
over its code, is the step. The auxiliary step is taken at code 20 because
the summer output stops rising at about 135 mV at ss_hot, where code 30 put
the threshold beyond it.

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
ramp, and the residual offset is that threshold less the summer offset. It
is held to 8 mV. A residual beyond 14 mV ends the bench with the staircase
named.

2. Results
==========

Every figure below is from the schematic, from ``python3 -m benches.offset
--corner CORNER`` with every wire load at its nominal value. The summer and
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
an adaptation failure, no code at a rail, so the bench stops before the
residual deck (section 4.7). The raw offset is the worst over the sixteen slicers and the residual the
worst over the eight data slicers, each as a magnitude. At tt and ss_hot the
front-end deck ran without the 10 Gohm node shunts that it now carries for
the operating point at -40 C.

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

4.6 Auxiliary level error not measured
--------------------------------------

The auxiliary thresholds at their trained codes were first read as in
section 1.3, which section 4.1 shows does not hold away from code 0. A
staircase of decisions around each trained level would add about 30 cycles
to the residual deck, and it is not run.

Open.

4.7 Adaptation failure at ss_cold
---------------------------------

At ss_cold the logic, trained on the model with the raw offsets of garnet
(even) and heron (odd), ended in adapt_fail with tap1 at 3 and 3, tap2 at
-3 and -2, and the levels at 25 and 37. The other three lanes reached ready
with the same taps. The cause has not been traced.

Open.
