==========
Link model
==========

1. Front end
============

The link model takes the summer output of the chosen CTLE code from a
large-signal transient of the loaded front end, and the small-signal
response of every code only to choose that code (Cinra architecture,
section 6). The blocks bench measures both at the corner being judged, and
the lane bench, the RTL training and the model eye all read the same
record of it.

1.1 Code choice
---------------

The front-end deck drives the pads from 50 ohm a side at the bench
transmitter's common mode (0.5 V) and runs an .ac and a .noise analysis for
each CTLE code, from the pad to the even summer output. The model turns
each response into a pulse through the channel description and sweeps the
codes with the taps at the nearest codes of h1 and h2. The best code whose
taps and error level lie two codes inside their rails is chosen.

The error level's DAC range takes the DAC step read from the die's DAC
table (section 1.4), whose decks run beside the front-end, tap and phase
decks.
The pulse deck waits for both, so it runs once, at the code that the sweep
chooses with every parameter. The model repeats the sweep when it reads the
record and refuses a pulse taken at another code.

The noise is taken from one .noise run at CTLE code 15. The output noise
rises with the code, which was checked on the blocks bench at tt with a
.noise run at every code (2.229 mV at code 0 to 2.320 mV at code 15, every
step upwards, schematic).

1.2 Large-signal pulse
----------------------

The pulse deck holds the bench transmitter, the SPICE channel, rx_term,
the CTLE at the chosen code and both summers, each with its data and
auxiliary StrongARM. The slicer clocks are held low, the taps are at code
0 with their data inputs static, and every net from the pads to the
slicer inputs carries 1 fF times wire_scale, as in the lane. The slicer
outputs carry no latch, since a StrongARM held in reset presents the same
input load with or without one. The transient starts from the DC operating
point at full supply, so no bias has to settle.

Bit j leaves the transmitter at j UI with the symbol b = 2 bit - 1. At each
of 32 phases f of the UI, the even summer output is sampled at
(k + f/32) UI and fitted by least squares to

    y[k] = sum over i of h[i](f) b[k - i] + c

over 30 lags from i = 32, which is 3 UI before the channel's flight time
of 35.1 UI. The pulse at (i + f/32) UI is h[i](f), on the same grid as the
small-signal pulses, and is taken as zero outside the fitted lags. The
deck settings are listed below.

=========================  ==============================================
Setting                    Value
=========================  ==============================================
Pattern                    PRBS7 from the all-ones state, 156 bits
Rows fitted                127 at each phase, every one with all its bits
Lags fitted                30, from 32 to 61 UI
Phases                     32 a UI
Maximum time step          2 ps
Transient stop             188 UI (15.7 ns)
=========================  ==============================================

The bench prints the rms and the worst residual over every row and phase,
the fitted offset c, the fitted and the small-signal peaks, and the number
of bits. It fails in any of the cases below, which a miscounted bit, a
swapped polarity or a garbled waveform produce:

- an rms residual above 5% of the fitted peak,
- a least-squares condition number above 100 (a pattern without variety),
- a peak half a UI or more away from the small-signal peak of the code,
- a peak ratio against the small-signal peak outside 0.5 to 1.5.

Linear interpolation of the ngspice samples was checked against a cubic
spline on the tt waveform. The fitted pulses differ by 0.02 mV at most.

1.3 Bias and loads of the block decks
-------------------------------------

Each deck of the blocks bench biases a block at the common mode of the
stage that drives it and loads it as the lane does. The decks that touch
the summer are listed below.

=========================  ===================================  ==========================================
Deck                       Summer input                         Summer load
=========================  ===================================  ==========================================
frontend (.ac, .noise)     CTLE, pads at 0.5 V through 50 ohm   both summers on the CTLE, four slicers
taps (operating points)    CTLE, pads at 0.5 V through 50 ohm   both summers on the CTLE, four slicers
pulse (transient)          CTLE, transmitter and channel        both summers on the CTLE, four slicers
tap-1 settling             source at the CTLE output common     one summer, two slicers and the tap-1
                           mode, given by the caller            latch
=========================  ===================================  ==========================================

The tap deck measures the even summer at tap code 31 with d = +1 and d = -1
from plain operating points, since no clock runs and no node in it is
bistable. It prints the CTLE's output common mode (ctle_cm_v), which the
tap-1 settling deck takes as its input level.

1.4 Slicer DAC
--------------

The model places a slicer's threshold at its offset plus the shift of its
DAC code, and the shift comes from a table measured on nominal paths at the
corner being judged, one table for each slicer kind. A code of the table
reads its own shift. A code between two codes of the table reads the
straight line between them (linear interpolation), and a code beyond the
table is an error. A table must reach both rails, since the logic can drive
any code. The lane object, ``Link``, the lane bench's auxiliary levels and
the offset bench's trained levels read the tables through
``model.codes.DacTable``, and so does the eye scan's conversion of codes to
millivolts. Where the scan's far codes leave the trim pair's linear range,
the auxiliary slicer of the model therefore decides at the measured shift.
Without a table, as in the made-up lanes of the model's tests, a shift is
the code times the step.

The codes of the table are the codes in use, listed below (31 in all). The
trim pair's DNL stays under 0.2 steps at every corner (slicer notes,
section 2.1), so a code between grid codes reads the straight line between
them to within about half a step. An earlier form measured every code
from -20 to +70 and a grid beyond (105 codes), which took the blocks bench
to 1445 to 1456 CPU s on a loaded machine.

=================  =======  ====================================================
Codes              Spacing  Use
=================  =======  ====================================================
-4 to +4           1        trim near code 0, where the trim codes lie
-72 to +72         8        trim and auxiliary levels at every corner, eye scan
-96 and +96                 eye scan, a trim held at its rail
-127 and +127               rails
=================  =======  ====================================================

Every figure of the slicers comes from the offset bench's decks, at the
CTLE output common mode with cal_en set. The decks are listed below.

=========================  ==============================================  ==========================
Deck                       Paths                                           Figures
=========================  ==============================================  ==========================
table (five decks)         one nominal path each, both slicers at each     DAC tables, data and
                           code of a run of codes                          auxiliary DAC steps
die (9 cycles)             the die's two paths (seeds ibis and juniper)    slicer and summer offsets,
                           at code 0, each level held for two cycles       clock-to-output delay
=========================  ==============================================  ==========================

A table deck (``offset.table_paths``) holds a bias cell, the clock driver,
a summer whose inputs sit at the CTLE output common mode, and the data and
auxiliary StrongARMs with their latches and the lane's loads. A series
source between the summer output and each slicer adds that slicer's search
level, half on each side, so a threshold beyond the summer's output range
is reached at the summer's impedance and common mode. Both slicers sit at
the same code at every moment, so each one's kick reaches the other at
about the level that it sees itself, as on the lane's summer output
(section 3.6).

A deck walks a run of neighbouring codes in one transient, and each code
is searched once on each slicer by successive approximation. After each
trial a behavioural integrator in the deck moves the slicer's level
against its latched decision, between 90 and 135 ps after the clock edge,
by a step 0.55 times the one before, so a wrong early decision can still
be undone. A search ends when its last step is 1.5 mV or less. The first
code of a run is searched in a wide window. Every later code starts at the
level where the code before ended, after one clock cycle in which its DAC
settles, in a window that grows with the code difference. The settings are
listed below.

=====================================  ===============================================
Setting                                Value
=====================================  ===============================================
Step ratio                             0.55
Last step                              1.5 mV or less
Window of a run's first code           code x 3.5 mV, plus or minus the code's
                                       magnitude x 3.5 mV + 40 mV
Window of a later code                 the last level, plus or minus 12.5 mV + 7 mV
                                       a code of difference
Trials of neighbouring codes           5, after one cycle for the DAC to settle
Maximum time step                      2 ps
=====================================  ===============================================

Each trial's level is read at the slicer input 2 ps before the clock edge,
and its decision from qd at the next edge. The threshold is the middle of
the highest level decided 0 and the lowest level decided 1 over the last
four trials, or over more trials of the same search where the last four
took one decision. A search whose trials all took one decision fails the
bench, and so does a decision 1 more than 3 mV below a decision 0, as a
swapped decision would give. A shift is the threshold less the same
slicer's threshold at code 0.

The data and auxiliary DAC steps of the model parameters are read from the
tables, the shift at code +16 less that at -16 over 32 and at +20 less
-20 over 40. They set the error level's range in the CTLE choice and the
level's rail margin, and no threshold. The nominal data and auxiliary
offsets are zero until the die's own offsets replace them before training.
The clock-to-output delay is the median over the die's four slicers from
the clock rise to the qd rise.

The blocks bench was run with ``python3 -m benches.lane --corner CORNER
--blocks-only`` (schematic) on the tree of commit e31089d with the summer
and CTLE netlisted from the working tree after it, at tt with the StrongARM
of that commit (its DAC of unit cells) and at ss_cold with the StrongARM of
commit a1c2307 (its trim pair), the cell netlists of each run frozen into
one file named through ``SIGNOFF_NETLIST``. The figures of the tables are
listed below, shifts in mV.

=====================================  =================  =================
Figure                                 tt, unit cells     ss_cold, trim pair
=====================================  =================  =================
Shift of code -127                     -262.79            -354.52
Shift of code -64                      -139.17            -185.98
Shift of code -20                      -47.28             -58.92
Shift of code -8                       -19.54             -23.27
Shift of code -1                       -1.30              -2.74
Shift of code +1                       +2.75              +2.74
Shift of code +8                       +21.17             +23.26
Shift of code +20                      +51.79             +58.62
Shift of code +40                      +96.85             +117.50
Shift of code +70                      +158.54            +203.16
Shift of code +127                     +262.00            +355.13
Data DAC step, codes +-16 (mV/code)    2.532              2.943
Auxiliary DAC step, codes +-20         2.477              2.938
Threshold at code 0, both kinds        -0.72              -0.33
Widest search bracket                  1.46               1.46
blocks_cpu_s                           1414               1402
Whole bench with training (CPU s)      1456               1445
=====================================  =================  =================

The data and auxiliary tables of each run are equal, as two equal cells
at one code on one summer must give. The unit cells compress beyond code
+20 (2.59 mV a code up to +20, 1.96 mV a code from there to +127), and
their codes -1 to -20 lie 1.4 to 4.5 mV nearer zero than the positive
codes of the same size. The trim pair is nearly linear, 2.93 mV a code up
to +20 and 2.80 mV a code on average to +127.

``Link``, which gives the model eye and its margins, reads the tables when
they are handed to it. The benches build its eye without them at present,
so there its data slicers stand at the code times the step. The eye is
taken at the summer output, so the data threshold moves it only where a
decision lies within a few millivolts of it.

1.5 Results
-----------

The figures below come from the blocks bench on the schematic with
estimated wire loads (``make blocks CORNER=...``, commit 42610b0). The model
eye is the worse path's inner eye with the codes that the RTL found on the
model of the die, without noise.

=====================================  ==========  ==========  ==========
Figure                                 tt          ss_hot      ff_cold
=====================================  ==========  ==========  ==========
CTLE output common mode (V)            0.494       0.465       0.520
CTLE code of the pulse                 15          15          15
Pulse peak, transient (mV)             84.0        72.4        77.8
Pulse peak, small-signal (mV)          90.3        79.8        87.5
Fit residual, rms (mV)                 1.58        1.63        1.31
Fit residual, worst (mV)               5.37        5.28        4.74
Fit offset (mV)                        -0.77       -0.70       -0.78
Tap-1 and tap-2 step (mV)              2.87        3.19        2.41
Data DAC step, code 16 (mV)            3.65        4.91        2.91
Auxiliary DAC step, code 20 (mV)       3.40        4.52        2.72
Model eye height (mVppd, model)        147.0       125.4       131.9
=====================================  ==========  ==========  ==========

With the ramp steps (1.43 mV at tt, 0.61 mV at ff_cold) the error level of
code 15 lay beyond the register's range at ff_cold, so the sweep chose code
10 there and the RTL trained the auxiliary levels to codes 113 and 112, and
at ss_hot the ramps stopped the bench. With the staircase steps every
corner chooses code 15, and the auxiliary levels train to codes 6 to 19.

At tt the tap step was 2.94 mV with the summer alone at a fixed input of
0.5 V, measured 590 ps after a supply ramp. With the RTL codes of an
earlier tree (tap 1 at 2 and 3, tap 2 at -1) the model eye was 150.7 mVppd
on the transient pulse, 151.7 mVppd on the small-signal pulse of the same
loaded front end, and 153.0 mVppd on the small-signal pulse of the front
end with one summer. The transient lowers h0 from 92.0 to 86.0 mV and h1
from 13.3 to 9.1 mV at the sampling instant, so the RTL trains other taps
on it.

2. Cost
=======

The pulse deck holds the bias cell, rx_term and the CTLE, two summers of 88
devices and four StrongARMs of 57. Its transient takes the 2 ps maximum
step almost everywhere (about 8,300 points over 188 UI), including the
first 32 UI, in which the receiver waits for the first bit to cross the
channel. The CPU time of each deck at tt is listed below, read from its own
ngspice process (the decks of ``make blocks CORNER=tt`` at commit a73b4c8
rerun alone on an idle machine, and the decks of the tree of commit 42610b0 rerun
with a load average of about 6).

=====================================  ==================  ==================
Deck                                   a73b4c8 (CPU s)     Working tree (CPU s)
=====================================  ==================  ==================
Front end, .ac at 16 codes, .noise     23.6                14.2
Taps, operating points                 3.0                 3.0
Phases                                 22.9                22.9
Pulse                                  34.9                about 35
Slicer ramps (coarse, up, down)        123.1               none
Common mode, operating points          1.7                 1.7
Bits, and the step path                58.5 (62.2 loaded)  81.2
Die                                    5.1                 about 5
=====================================  ==================  ==================

The characterisation runs two threads. The front-end, tap and phase decks
run in one while the common-mode deck runs in the other, and then the six
table decks and the die deck take whichever thread is free. The pulse deck
follows them all, since its CTLE code needs the DAC step, so it runs once
and no more than two ngspice runs are ever active. The whole blocks bench
with its RTL training took 146 CPU seconds at tt and 147 at ff_cold
(``make blocks``, commit 42610b0, load average 3 to 5), against 292 at tt
for commit a73b4c8 on an idle machine.

The DAC table replaced the bits deck and its step path. Both benches below
were run with ``python3 -m benches.lane --corner tt --blocks-only`` on the
tree of commit e31089d (schematic), one after the other on a machine with a
load average of 4 to 5, first with the bits deck and then with the table.
Each deck's figure is its ngspice analysis time, and the bench's figures
are the CPU time of the bench and its ngspice processes.

=====================================  ==================  ==================
Figure (CPU s)                         Bits deck           DAC table
=====================================  ==================  ==================
Bits and step path, five paths         276.4               none
Six table decks, 702 cycles            none                728.2
Pulse                                  117.6               141.3
Pairing                                251.1               290.5
Characterisation (blocks_cpu_s)        806.1               1318.0
Whole bench with training              839.1               1355.2
=====================================  ==================  ==================

The pulse and pairing decks did not change, so the 63 s by which they grew
is the load. The same bench took 318 CPU s in the CI run of commit f953bfc
(datasheet, section 7), so this machine ran about 2.6 times slower than CI
did, and the table adds about 170 s of CI time to a blocks run, about 490 s
in all against the 500 s of the architecture's budget (Cinra architecture,
section 3.5). The runs of section 1.4, at a load average of about 6, took
1456 CPU s at tt and 1445 s at ss_cold, under the 1,500 s that no bench
run may exceed. A first layout, in which each slicer of a path walked a run
of its own over 113 codes, took 984 cycles in all and 143 s for one deck
of 163 cycles.

Note that ngspice's analysis time on this machine follows the wall clock
(11.5 s against 10.4 s of user time on the tap deck), so the CPU figures
above were read from the ngspice process itself.

3. Design failures
==================

3.1 Front end modelled on decks unlike the lane
-----------------------------------------------

The model took its pulse from the small-signal response of a deck in which
the CTLE carried one summer, where the lane hangs both summers and their
four slicers on it. The tap deck biased the summer at a fixed 0.5 V where
the CTLE gives 0.494 V at tt and about 0.475 V at the slow corners, and the
tap-1 settling deck biased it at the summer's own output common mode. The
large-signal main cursor at the summer was 87 mV against 92 mV from the
small-signal response at tt, and 75.3 mV against 88 mV at ss_hot. The
model's eye was 16% above the transistor eye at tt.

Every deck that touches the summer now hangs both summers on the CTLE or
takes its common mode (section 1.3), and the model's pulse at the chosen
code comes from the large-signal transient (section 1.2).

3.2 Operating point taken as bit history
----------------------------------------

To save the 29 UI of settling bits, the pulse was first fitted from the
first bit's arrival on, with every bit before the first taken equal to it,
since the transient starts from the operating point of that level. On the
tt waveform the worst residual rose from 4.0 to 12.1 mV and the rms
residual from 1.33 to 1.94 mV. The operating point is a run of zeros far
longer than any in PRBS7, which holds the front end deeper in compression
than the pattern ever does. The fit now starts only when every lag of a
row holds a sent bit.

3.3 SS-LMS froze on a non-causal stand-in channel
-------------------------------------------------

The figures of this note and the next come from the model run on made-up
channels and front ends of the model's tests, never from a schematic.

The first stand-in channel took its loss in magnitude only, with a pure
delay for phase. Its pulse at the summer output was nearly symmetric, with
h(-1) at about a quarter of h0. SS-LMS on it timed out at every CTLE code:
after a few hundred word clocks no tap or level moved again, so no code
reversed direction and the settling rule was never met.

The pre-cursor splits the samples decided 1 into two clusters of equal
weight, so the sign-sign level, which settles at the median, stops anywhere
in the gap between them. There the error sign follows the next bit alone,
its correlation with b[k-1] and b[k-2] is zero over every PRBS7 period, and
the taps stop as well. Training on PRBS31 made the codes wander inside the
gap instead, and the settling rule then passed or failed by chance.

The stand-in was replaced by a causal one (a skin term exp(-a sqrt(jf)) and
two real dielectric poles, 14 dB at 6 GHz), whose pulse has h(-1) near 7% of
h0. SS-LMS on it settles in about 480 word clocks. The channel of the
project's RLGC description, tried with a made-up CTLE, gave a pre-cursor of
3 to 9% of h0 and settled in 320 to 1150 word clocks over the codes tried.
Note that a real CTLE code that leaves a large pre-cursor can freeze the
loop in the same way. The training therefore tries the CTLE codes in order
of their DFE eye and takes the first one whose adaptation settles, and it
records each code that failed.

3.4 A tap at its rail from a CTLE code with too much gain
---------------------------------------------------------

With a stand-in front end of too much gain, the CTLE sweep chose the code
with the largest eye in millivolts, whose h1 (about 96 mV) lay beyond the
tap range of 31 steps of 3 mV. Tap 1 ran to its rail and the adaptation
ended as a failure, as it must.

The sweep ranks the eye in millivolts, so it prefers gain. It now ranks
first the codes whose h1, h2 and error level lie at least two codes inside
the rails of their registers, and the others only after them.

3.5 Combined DAC codes composed bit by bit
------------------------------------------

The DAC composition of section 1.4 added the single-bit shifts of a code's
four low bits and placed the higher bits at the mean shift of codes +8 and
-8 over 8. At ss_hot the offset bench (``make offset CORNER=ss_hot``,
schematic) trimmed egret's auxiliary slicer to code -6, which that rule
placed at -36.17 mV. In the circuit that slicer moved by 6.0 mV less and
kept 9.61 mV of residual offset against the limit of 8 mV. Every negative
single-bit shift of the table exceeds its positive one, by 2.1 to 3.6 mV
at tt and by 3.2 to 6.1 mV at ss_hot.

Every DAC unit has its own sign switch (slicer notes, section 1.1), so the
sign bit alone is not expected to move the threshold. This was checked,
together with a set of combined codes, on nominal paths (summer, data
slicer and auxiliary slicer without mismatch) in the offset bench's slicer
decks (``offset.run_slicers``, schematic), on rising staircases of 0.5 mV a
cycle around each code, 85 to 176 cycles a deck. The sign bit alone
(register word 128) read -1.25 mV at tt, the same as code 0, and -2.11 mV
at ss_hot against -1.63 mV for code 0, within the staircase's step. The
part that a negative code does not add up is therefore not a shift of the
sign switch itself. The positive codes up to +15 lie within 1.5 mV at tt
and 2.9 mV at ss_hot of the sum of their bits. The negative ones lie closer
to zero than the sum, by 0.8 to 3.1 mV at tt and 2.8 to 6.3 mV at ss_hot
for a code of two bits, and by 3.6 and 7.8 mV at tt and 7.4 and 15.9 mV at
ss_hot for codes -7 and -15. That loss is of the order of the mean
difference between the negative and positive shift of one bit, counted for
every bit after the first.

The model now takes that mean difference from the table, the mean over the
four bits of the sum of the positive and the negative shift (-3.19 mV at
tt, -4.69 mV at ss_hot), and counts it once in a negative code. A positive
code adds the shifts of its low bits. The higher bits go at the shift of
code +8 over 8 for a positive code, and at the shift of code -8 less the
mean difference over 8 for a negative one. Every single-bit code keeps its
table value. The measured thresholds and both rules, each computed from the
bench's table at its corner, are listed below in mV. The thresholds include
the reading of code 0 on a rising staircase, as the table does.

=====  ========  ========  ========  ========  ========  ========
Code   tt        tt        tt        ss_hot    ss_hot    ss_hot
       measured  previous  present   measured  previous  present
=====  ========  ========  ========  ========  ========  ========
-3     -16.21    -16.98    -13.79    -21.43    -24.23    -19.54
-5     -19.83    -21.45    -18.26    -26.74    -30.18    -25.50
-6     -22.96    -25.93    -22.74    -31.55    -36.17    -31.49
-7     -28.61    -32.18    -25.80    -37.94    -45.29    -35.92
-12    -43.71    -46.80    -43.61    -57.98    -64.28    -59.59
-15    -55.95    -63.78    -54.20    -72.66    -88.51    -74.45
+3     +12.83    +11.38    +11.38    +17.22    +16.27    +16.27
+5     +16.11    +15.85    +15.85    +22.28    +22.27    +22.27
+6     +19.60    +18.83    +18.83    +27.05    +26.76    +26.76
+7     +24.12    +23.03    +23.03    +32.97    +32.65    +32.65
+12    +38.50    +39.63    +39.63    +52.09    +53.50    +53.50
+15    +50.36    +51.01    +51.01    +66.90    +69.77    +69.77
+16    +59.32    +59.58    +55.96    +77.69    +80.34    +74.24
+24    +83.16    +87.56    +83.94    +108.89   +117.46   +111.36
-16    -64.79    -59.58    -60.01    -83.78    -80.34    -81.75
-24    -90.35    -91.18    -88.42    -115.58   -123.56   -120.29
=====  ========  ========  ========  ========  ========  ========

Over these 16 codes the rms error falls from 3.05 to 1.99 mV at tt and
from 5.88 to 2.10 mV at ss_hot, and the worst from 7.83 to 4.78 mV and from
15.85 to 4.71 mV. Note that codes -3 and -7 at tt and code +16 at both
corners are worse than before. Code +16 lies 2.12 times code +8 at tt and
2.09 times at ss_hot, which no step taken from code 8 gives. Codes +24
and -24 lie 3.9 and 6.4 mV closer to zero at tt than the sums of the
measured thresholds of codes 16 and 8 of their sign, so the upper bits do
not add up either, which neither rule holds.

The offset bench was run again with the present rule (``make offset
CORNER=...``, schematic, commit 7f4260f). The results are listed below with
those of the previous rule on the same tree (offset bench notes, section
2.1).

==========================  ==============  ==============  ==============  ==============
Figure                      tt previous     tt present      ss_hot          ss_hot
                                                            previous        present
==========================  ==============  ==============  ==============  ==============
residual_offset_mv          5.52 (heron     3.53 (heron     9.61 (egret     5.57 (fennel
                            aux)            aux)            aux)            aux)
aux_level_error_mv          15.04 (heron)   10.53 (heron)   15.61 (heron)   15.60 (heron)
cpu_s                       264.4           227.7           228.4           220.2
==========================  ==============  ==============  ==============  ==============

At ss_hot egret's auxiliary slicer is now trimmed to code -7 and left at
+2.52 mV. Fennel's auxiliary slicer at code +3 keeps +5.57 mV, since the
positive codes compose as before. Heron's auxiliary slicer at code +29
stays 15.6 mV below its level at ss_hot. Its pair carries +29.16 and
-15.26 mV of ``delvtrand``, so its own DAC gain differs from that of the
nominal table, which no composition of that table can give.

Fixed. The composition is gone, and the model reads every code from the
table measured over the codes in use (section 1.4). The table of the blocks
bench at tt and the composition of the single-bit shifts that the bits deck
gave on the same tree just before (+2.63, +5.61, +14.56, +30.88, -4.84,
-7.83, -15.31 and -31.73 mV) are listed below in mV (``python3 -m
benches.lane --corner tt --blocks-only``, schematic, commit e31089d).

=====  ========  ===========
Code   Table     Composition
=====  ========  ===========
-64    -193.20   -243.27
-20    -68.29    -75.75
-8     -29.74    -31.73
-1     -4.08     -4.84
+1     +2.75     +2.63
+8     +30.36    +30.88
+16    +60.39    +61.76
+20    +72.34    +76.32
+24    +85.35    +92.64
+30    +101.32   +112.81
+40    +133.74   +154.40
+70    +211.99   +267.22
+127   +339.07   +486.01
=====  ========  ===========

The composition lies 4.0 mV above the DAC at code +20, 11.5 mV at +30 and
20.7 mV at +40, where the trained levels of the offset bench's seeds lie,
since the DAC compresses above code 16. The table follows the DAC there
by construction, so the offset bench's level error now shows the seeds'
own DAC gains and the searches' resolution (offset bench notes, section
4.6).

3.6 Slicers searched at unlike levels
-------------------------------------

The first table decks gave each slicer of a path its own run of codes, so
that a path searched two codes at once, with each slicer's level on a
series source of its own. At tt the data table lay 2.0 to 2.6 mV below the
auxiliary table over codes +5 to +18, which two equal cells on one summer
cannot give. Those data codes were searched beside an auxiliary slicer
at codes -7 to -20, whose level sat 50 to 120 mV away. With the data
slicer at codes 0, 8, 9 and 10 beside an auxiliary slicer at codes -15 to
-18 and then at codes +30 to +33, its thresholds moved by 0.85 to 1.76 mV.
The other slicer's kick into the summer output follows its own input, and
on the lane's summer output both slicers see one input.

Fixed. Both slicers of a table path sit at the same code at every moment,
each on its own search, so their levels stay within their own difference
(section 1.4). The two tables of a path now agree, and each code is still
searched once on each slicer.

