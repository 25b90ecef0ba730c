.. ============================================================================
.. datasheet.rst  Cinra receiver slice datasheet
.. ============================================================================

Cinra 12 Gb/s NRZ receiver slice
================================

1. Design
---------

Cinra is a half-rate NRZ receiver slice for 12 Gb/s over a medium-reach
chip-to-chip channel, on the ASAP7 predictive FinFET models at 0.7 V. The pads
see a 100 ohm termination built as two 25 + 25 ohm legs per side, and the
CTLE takes its input at the leg midpoints. The CTLE is a source-degenerated
pair with a 4-bit capacitor bank. Each half-rate path has a current-mode
summer with a direct first DFE tap and a second tap, a StrongARM data slicer
with an SR latch, an auxiliary StrongARM slicer on the same summer node, and
a 1:4 deserialiser. The auxiliary slicer is clocked by a 64-code phase
interpolator and serves both as the sign-sign LMS error slicer and as the
on-die eye monitor, so the scanned eye is the eye that the data slicer sees.

Every leaf cell is an xschem schematic on the kit's devices, with the reason
for each size beside the device. Every net inside a cell carries 0.15 fF and
every net between cells 1 fF, both times wire_scale, and every resistor and
capacitor scales with rscale and cscale over the corners. The design notes
in ``doc/notes`` give each block's topology, sizes and the failures met
while designing it.

2. Interface
------------

The lane's ports are listed below.

==================================  =======  ==================================================
Port                                Dir.     Function
==================================  =======  ==================================================
padp, padn                          in       receiver pads, 150 fF per side
ckip, ckin, ckqp, ckqn              in       6 GHz I and Q clocks, 0.40 to 0.70 V per side
iref                                in       20 uA reference current
rstb                                in       divider reset, active low
cal_en                              in       isolates the CTLE inputs for offset trim
ctle[3:0]                           in       CTLE peaking code, 15 is the most
pi[5:0]                             in       auxiliary clock phase, 64 codes over 360 degrees
tap1e, tap2e, tap1o, tap2o [5:0]    in       DFE taps, sign and magnitude (bit 5 sign)
dacde, dacae, dacdo, dacao [7:0]    in       slicer thresholds, sign and magnitude (bit 7 sign)
sele[1:0], selo[1:0]                in       auxiliary retiming edge, in each cell's own clocks
worde[3:0], wordo[3:0]              out      data words, word[0] oldest
erre[3:0], erro[3:0]                out      error words, paired with the data words
ck1g5                               out      1.5 GHz word clock, words change on its falling edge
vdd_term, vdd_ctle, vdd_sum         supply   termination bias, CTLE, summers
vdd_slc, vdd_clk, vdd_des           supply   slicers and latches, clocks, deserialisers
==================================  =======  ==================================================

The serial order of the received bits is e[0], o[0], e[1], o[1] and so on,
for data and error words alike.

3. Results
----------

The figures below come from the sign-off run in CI of commit cbb2127
(``signoff run signoff/cinra.toml``, lane bench at every corner), on the
schematic with estimated wire loads. The lane bench characterises the
blocks at the corner, measures the four slicer offsets of its mismatched
die (seeds ibis and juniper) and the DAC shifts of the single-bit codes on
nominal paths, trains the SystemVerilog logic in Icarus on the link model
built from all three, sets the bench clock phase at the model's eye centre,
and simulates the transistor lane of that die with the logic's codes for
333 UI at a 2 ps maximum step (1 ps for the fast process), comparing 256 to
258 bits of PRBS7 after 24 settling bits. A run this short proves no low
error rate, and the devices are noiseless in transient. Model figures are
estimates with the noise of the front end's .noise run (2.32 to 2.49 mV rms
over the corners) and 1 ps rms random jitter.

That sign-off run ended SIGNOFF FAIL on two items alone: the rows of
err_both_values and residual_offset were still listed in
``signoff/pending`` while both were met at every corner, and a pending row
under which nothing fails is itself a failure. Both rows were then removed
from the list, and that change has not been through a sign-off run.

=====================================  ============  ==========  ==========  ==========  ==========
Figure                                 Limit         tt          ss_hot      ss_cold     ff_cold
=====================================  ============  ==========  ==========  ==========  ==========
PRBS7 errors (lane, schematic)         0             0 of 256    0 of 256    0 of 256    0 of 258
PRBS7 errors, RTL replay of the words  0             0 of 240    0 of 240    0 of 240    0 of 240
Eye height, worse summer (mVppd)       40 at ss      139.1       117.5       183.8       128.7
Eye width, worse summer (UI)           0.30 at ss    0.89        0.86        0.92        0.92
Error bits on a sent zero (lane)       0             0           0           0           0
Error bits against the summer (lane)   0             21          8           11          33
Both error values occur (lane)         yes           yes         yes         yes         yes
Energy (pJ/bit)                        1.2 at tt     0.145       0.129       0.123       0.169
Model eye height (mVppd, model)                      147.0       125.4       192.1       131.9
Model eye against transistors (%)      20            5.7         6.7         4.5         2.5
Adaptation (word clocks, RTL, model)   50,000        1812        1670        1767        1992
Level inside the DAC rail (codes)      10            79          93          83          62
vbn settled before first bit (ns)      0             3.64        4.22        3.99        3.84
Model margin at 1e-12 (mVppd, model)   25 stretch    112.4       89.0        156.8       100.3
Model margin at 1e-12 (UI, model)      0.25 stretch  0.72        0.69        0.74        0.70
=====================================  ============  ==========  ==========  ==========  ==========

The die's slicer offsets, measured at the summer outputs in the cal state,
were -12.4 and +12.8 mV (data, even and odd) and +22.2 and +47.4 mV
(auxiliary) at tt, within 3 mV of that at the other corners. The logic
trimmed the data slicers to codes +4 and -2 at tt and trained the
auxiliary levels to codes 16 and 10.

The error bits now take both values at every corner, but some disagree
with the summer against the level that the logic trained on the model. The
level error of each path was found by reading the same waveforms against
other levels. On the odd path, whose auxiliary slicer (seed juniper) has an
offset of +44 to +50 mV, the bits agree for levels 62 to 74 mV at tt, where
the model puts 82.6 mV, so that slicer's DAC moves its threshold 20% to 40%
less than the model's table, which was measured on nominal paths. On the
even path 21 bits at tt disagree at every level from 77 to 86 mV, around
the model's 81.7 mV, which no level error explains. A threshold that moves
with the decision history (slicer notes, section 3.11) is the likely cause.
The item is open in ``signoff/pending``. The CI run of commit 0d72a9b, with
the StrongARM of the previous form and a linear DAC in the model, had 0, 1,
3 and 0 such bits and no second error value at any corner.

The same CI run carried the stretch rows with every wire load doubled at
ss_hot and ss_cold: 0 errors in 256 bits at both, eyes of 120.5 and
187.6 mVppd and 0.86 and 0.92 UI (model 3.8% and 0.3% away), 4 and 28
error bits against the summer, residual offsets of 2.53 and 3.53 mV, and
interpolator INL of 4.9 and 6.1 degrees.

The energy at tt is broken down below, from the six group supplies of the
same tt lane run.

==========================  ===========
Group                       pJ/bit
==========================  ===========
termination bias            0.0013
CTLE                        0.0573
summers with DFE            0.0234
slicers and latches         0.0282
clock distribution          0.0284
deserialisers               0.0062
total                       0.145
==========================  ===========

4. Blocks at the corners
------------------------

The block figures below come from the blocks' own benches on the
schematic at each corner (command named with each table), in the CI run of
commit cbb2127 unless another run is named.

The StrongARM threshold DAC is given below (``make slicer CORNER=...``,
input common mode 0.5 V). The step is taken over codes -40 to +40, where the
trim and the trained levels lie, and the level step over codes +40 to +127.

==================================  ========  ========  ========  ========
Figure                              tt        ss_hot    ss_cold   ff_cold
==================================  ========  ========  ========  ========
DAC step, codes -40 to +40 (mV)     3.20      3.21      2.69      3.07
DAC step, codes +40 to +127 (mV)    2.49      2.26      2.14      2.33
Threshold at code 127 (mV)          341.6     322.2     290.7     323.2
Settling after a code change (ns)   0.20      0.21      0.20      0.20
Settling after power-up (ns)        0.64      0.64      0.80      0.97
Shift for +12 mV on Ninp (mV)       -12.19    -11.95    -12.07    -11.95
Clock to output at 10 mV (ps)       27.1      35.9      31.3      20.9
==================================  ========  ========  ========  ========

The shifts of the single-bit codes, which the link model takes in place of
code times step, are given below in mV at the summer output, from nominal
paths of summer, data slicer and auxiliary slicer in the offset bench.

========  =======  =======  =======  =======  =======  =======  =======  =======
Corner    +1       +2       +4       +8       -1       -2       -4       -8
========  =======  =======  =======  =======  =======  =======  =======  =======
tt        +4.20    +7.18    +11.65   +27.98   -6.25    -10.73   -15.20   -31.60
ss_hot    +5.89    +10.38   +16.38   +37.12   -9.11    -15.10   -21.06   -43.21
ss_cold   +5.49    +9.98    +14.47   +33.84   -7.99    -12.47   -18.45   -37.83
ff_cold   +3.55    +6.55    +9.54    +21.53   -3.93    -6.91    -9.90    -23.27
========  =======  =======  =======  =======  =======  =======  =======  =======

The bias cell's start-up is given below (``make deck-bias CORNER=...``,
supply and iref ramped from 0 in 100 ps, 660 fins of load on vbn).

==================================  ========  ========  ========  ========
Figure                              tt        ss_hot    ss_cold   ff_cold
==================================  ========  ========  ========  ========
vbn within 1% (ns)                  1.90      1.03      1.21      1.29
vbn (V)                             0.3372    0.3431    0.3682    0.3291
Mirror unit current (uA)            4.929     4.912     4.882     4.939
vbn ripple (mVpp)                   1.71      1.58      1.40      2.01
==================================  ========  ========  ========  ========

The offset bench draws eight named seeds (alder, basalt, cinder, dunlin,
egret, fennel, garnet and heron), each setting a 12 mV sigma delvtrand on
the six input devices of one path. Its figures are given below
(``make offset CORNER=...``). Offsets are referred to the summer output and
include the summer's own.

==================================  ========  ========  ========  ========
Figure                              tt        ss_hot    ss_cold   ff_cold
==================================  ========  ========  ========  ========
Worst offset before trim (mV)       54.3      52.9      54.9      54.8
Worst offset after trim (mV), 8     2.52      4.56      4.52      1.52
Worst level error, auxiliary (mV)   16.5      17.0      28.6      15.9
CPU time (s)                        1237      1215      1277      1259
==================================  ========  ========  ========  ========

Every lane of seeds reached ready at every corner. The level error is the
auxiliary threshold less the level that the model gives its trained code,
and no limit applies to it. The worst is heron's at every corner, whose
auxiliary pair carries +29.2 and -15.3 mV of delvtrand, so its DAC moves
the threshold by less than the nominal paths' table. The auxiliary
slicer's code moved the data slicer's threshold by at most 0.001 mV a code.

5. Logic
--------

The SystemVerilog logic captures the words on the rising edge of ck1g5,
makes one 16-bit word a 750 MHz cycle, and runs its bring-up sequencer
(trim, align, adapt, retrim, ready) with SS-LMS on both taps and the error
level of each path. Its registers, states and design failures are in the
logic notes. The codes that it trained on the tt model of the lane's die,
which the tt lane uses, are listed below (``make lane CORNER=tt``, RTL in
Icarus on the model).

==================  ==========  ==========
Register            Even        Odd
==================  ==========  ==========
tap1                3           3
tap2                -1          -1
data trim (dac_d)   4           -2
level (dac_a)       16          10
sel                 3           3
==================  ==========  ==========

ctle_code is 15, written from the model, and the align state set pi_code to
35. Ready came after 1812 word clocks. Adapt ends once no code has spanned
more than two codes for 256 word clocks and every code has stepped both up
and down within the last 256, on a window that slides by one word clock.
The logic bench (``make logic``, RTL in Icarus against the model of the tt
block figures in tests/cases, which come from a blocks run of the earlier
StrongARM DAC and hold no DAC table) passes its 11 cases, with ready after
2250 word clocks:
reset with no unknown output, registers, bring-up to ready, a slicer offset
beyond the trim range (flagged trim failure), offsets loaded per slicer, a
tap at its rail (flagged), the retrim at the trained levels, the eye scan,
the error-stream pairing with shifts of -1, 0 and +1, and the PRBS7 and
PRBS31 checkers with injected errors. The planted SS-LMS sign fault makes 5
of them fail.

6. Simulation cost
------------------

In the CI run of commit cbb2127 a lane bench run took 1670 to 1920 CPU
seconds at a 2 ps step and 2301 at the 1 ps step of ff_cold, of which the
block characterisation took 800 to 850, the die's offsets and DAC table 210
to 250 and the training 24 to 30. The offset bench took 1215 to 1277 CPU
seconds a corner, about twice its earlier cost, since it now also reads the
auxiliary levels, the coupling of the auxiliary code and the single-bit DAC
codes. The slicer bench took 289 to 332.

That run on eight cores took 6107 s of wall time and 35781 s of CPU time,
against the 60 minutes that the plan allows, so the budget is not met. The
sign-off spec check took 4886 s, the fault reruns 1154 s, and the build and
tests the remaining 67 s. The run of commit 0d72a9b took 4611 s and the run
of commit 22f2ab9, with three lanes, 3871 s.

7. Not built
------------

The OpenROAD flow, the on-die scan in the model and the kickback
measurement are not built. Each open item is listed in ``signoff/pending``
with its figure.

8. Crossed corners
------------------

Each block's shortest bench was run once at the crossed corners that the
ranges of the specification allow (``make crossed``, schematic, wire_scale
1), outside CI. The crossings are listed below.

================  =======  =======  ========  ================
Crossing          Process  vdd (V)  Temp (C)  rscale, cscale
================  =======  =======  ========  ================
x_ss_cold_rlow    ss       0.665    -40       0.85
x_ff_hot_lowv     ff       0.665    125       1.15
x_ff_hot_highv    ff       0.735    125       0.85
x_ss_cold_highv   ss       0.735    -40       1.15
================  =======  =======  ========  ================

The results are given below. A block passes at a crossing when it meets
its own rows there.

==========  ===================  ================  ================  ================  ================
Block       Bench                x_ss_cold_rlow    x_ff_hot_lowv     x_ff_hot_highv    x_ss_cold_highv
==========  ===================  ================  ================  ================  ================
frontend    frontend             peaking 7.93 dB   pass              peaking 7.81 dB   pass
summer      tb_summer_headroom   pass              pair -5.0 mV      pass              pass
pi          pi_sweep             pass              pass              pass              pass
clkbuf      tb_clkbuf            pass              pass              pass              pass
deser       tb_deser             pass              pass              pass              pass
divider     tb_divider           pass              pass              pass              pass
bias        tb_bias              pass              pass              pass              pass
slicer      tb_slicer            pass              pass              pass              pass
slicer      tb_slicer_dac        pass              pass              pass              pass
==========  ===================  ================  ================  ================  ================

The CTLE peaks 7.93 and 7.81 dB at code 15 against 8 dB where its
degeneration resistor is at -15% with a weak pair, and the summer's input
pair has -5.0 mV of Vds margin (the dump pair 39.6 mV) against 60 mV at
x_ff_hot_lowv with 0.55 V at its input. Return loss stays between -14.7 and
-17.3 dB, the interpolator keeps 32 steps a UI with no reversal and at most
6.6 degrees of INL, the deserialiser keeps at least 29.3 ps of setup and
hold, vbn settles within 4.0 ns, and the DAC step (tb_slicer_dac) lies
between 2.18 and 3.09 mV. The three misses are listed in
``signoff/pending``. The crossings were run with the StrongARM of the
previous form, whose units of a bank shared one source node, and have not
been run again with the present DAC.
