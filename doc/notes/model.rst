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

The slicer thresholds come last in the characterisation, so the transient
runs at the code that the sweep chooses without the error level's DAC
range. Once the thresholds are known, the sweep is repeated with every
parameter, and the transient is run again (pulse_rerun_code is printed) if
the choice has moved. The model repeats the sweep when it reads the record
and refuses a pulse taken at another code.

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
DAC code. The StrongARM DAC does not move its threshold by its share of the
step at codes 1 to 4 (slicer notes, section 3.10), so the model holds a
table of the shifts that codes 1, 2, 4, 8, -1, -2, -4 and -8 give alone,
measured on nominal paths of summer, data slicer and auxiliary slicer at
the CTLE output common mode (``offset.bit_paths``, latched decisions on
staircases of 1.5 mV). The four low bits of a code's magnitude add their
shifts for the code's sign, and the higher bits go at the table's own step,
the mean shift of codes 8 and -8 over 8. The blocks bench's slow ramps give
a far smaller step at the slicer input (2.17 mV a code at tt against 3.5 mV
from the table), and at ss_hot the lane's even auxiliary slicer at code 12
agreed with the table's level (no error bit against the summer for levels
from 68 to 80 mV, 73.9 mV from the table) and not with the ramp step
(53.7 mV).
Without a table, as in the logic bench's figures, a shift is the code times
the step. The lane bench measures the table beside the die's offsets and
the offset bench beside its DAC steps, and both give the same table to the
data and auxiliary slicers. ``Link``, which gives the model eye and its
margins, keeps the code times the step, and its eye and margins are taken
at the summer output without the thresholds.

1.5 Results
-----------

The figures below come from the blocks bench on the schematic with
estimated wire loads (``python3 -m benches.lane --corner CORNER
--blocks-only``). The model eye is the worse path's inner eye with the
codes that the RTL found on the model, without noise.

=====================================  ==========  ==========  ==========
Figure                                 tt          ss_hot      ff_cold
=====================================  ==========  ==========  ==========
CTLE output common mode (V)            0.494       0.465       0.520
CTLE code of the pulse                 15          14          10
Pulse peak, transient (mV)             86.9        73.9        67.2
Pulse peak, small-signal (mV)          93.5        80.8        75.1
Fit residual, rms (mV)                 1.33        1.68        1.19
Fit residual, worst (mV)               4.02        5.73        3.59
Fit offset (mV)                        -0.72       -0.53       -0.75
Tap-1 and tap-2 step (mV)              2.87        3.20        2.41
Model eye height (mVppd, model)        150.7       not run     102.6
=====================================  ==========  ==========  ==========

At ss_hot the bench stopped in the slicer characterisation (the code-40
slicer never changed its decision over the fine ramp), so the code there is
the one chosen without the error level's DAC range, and the model eye was
not reached. With tap codes at the nearest codes of h1 and h2, slicer
offsets of zero and no noise, the ss_hot pulse gives an eye of
131.3 mVppd against 155.8 mVppd for the tt pulse (model, an indication
only).

At ff_cold the sweep without the DAC range chose code 15 (peak 78.9 mV
transient, 88.8 mV small-signal). With the auxiliary DAC step of 0.61 mV
the error level of code 15 lies beyond the register's range, so the full
sweep chose code 10 and the pulse deck ran again. The RTL trained the
auxiliary levels to codes 113 and 112 there.

At tt the tap step was 2.94 mV with the summer alone at a fixed input of
0.5 V, measured 590 ps after a supply ramp. With the same RTL codes
(tap 1 at 2 and 3, tap 2 at -1) the model eye is 150.7 mVppd on the
transient pulse, 151.7 mVppd on the small-signal pulse of the same loaded
front end, and 153.0 mVppd on the small-signal pulse of the front end with
one summer. The transient lowers h0 from 92.0 to 86.0 mV and h1 from 13.3
to 9.1 mV at the sampling instant, so the RTL trains other taps on it.

2. Cost
=======

The pulse deck held 663 BSIM-CMG devices when its cost was measured: the
bias cell, rx_term and the CTLE (35), two summers (316) and four
StrongARMs (312). The summer and StrongARM have since been rebuilt with 88
and 57 devices, so the deck now holds about 140 and 80 fewer. Its transient takes
the 2 ps maximum step almost everywhere (8317 points over 188 UI, 1.9 ps on
average), including the first 32 UI, in which the receiver waits for the
first bit to cross the channel. The costs are listed below.

=====================================  ==========  ==========  ==========
Figure                                 tt          ss_hot      ff_cold
=====================================  ==========  ==========  ==========
Pulse deck, ngspice CPU (s)            167         158         176
Pulse deck, ngspice analysis (s)       181         168         199, 168
Characterisation, CPU (s)              909         stopped     1080
Characterisation, wall (min)           8.6         stopped     11.2
Blocks bench with RTL training (min)   9.1         7.9 (stop)  11.7
=====================================  ==========  ==========  ==========

The characterisation runs two threads. The pulse deck follows the tap and
phase decks in the second thread and ended 29 s (tt) and 4 s (ss_hot)
before the coarse slicer ramp of the first, so it adds no wall time. At
ff_cold the second pulse deck (code 10) ran after the slicer ramps and
added 2.8 minutes. The ff_cold CPU figure is that of the first deck.
Should the coarse ramp end sooner than the pulse deck, the pulse deck will
run beside the two fine ramps, three ngspice runs at once.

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
