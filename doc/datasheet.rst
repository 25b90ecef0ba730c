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

The figures below come from runs of the lane bench by hand at each corner
(``make lane CORNER=...``) on the schematic with estimated wire loads, on
the circuits and benches of commit 0d72a9b. The sign-off run in CI of that
commit (``signoff run signoff/cinra.toml``) gave the same lane, blocks,
offset and slicer figures at every corner. The lane bench characterises the
blocks at the corner, measures the four slicer offsets of its
mismatched die (seeds ibis and juniper), trains the SystemVerilog logic in
Icarus on the link model built from both, sets the bench clock phase at the
model's eye centre, and simulates the transistor lane of that die with the
logic's codes for 333 UI at a 2 ps maximum step (1 ps for the fast
process), comparing 256 to 258 bits of PRBS7 after 24 settling bits. A run
this short proves no low error rate, and the devices are noiseless in
transient. Model figures are estimates with the noise of the front end's
.noise run (2.18 to 2.49 mV rms over the corners) and 1 ps rms random
jitter.

=====================================  ============  ==========  ==========  ==========  ==========
Figure                                 Limit         tt          ss_hot      ss_cold     ff_cold
=====================================  ============  ==========  ==========  ==========  ==========
PRBS7 errors (lane, schematic)         0             0 of 256    0 of 256    0 of 256    0 of 258
PRBS7 errors, RTL replay of the words  0             0 of 240    0 of 240    0 of 240    0 of 240
Eye height, worse summer (mVppd)       40 at ss      135.0       110.8       187.0       127.8
Eye width, worse summer (UI)           0.30 at ss    0.89        0.85        0.93        0.92
Error bits on a sent zero (lane)       0             0           0           0           0
Error bits against the summer (lane)   0             0           1           3           0
Both error values occur (lane)         yes           no          no          no          no
Energy (pJ/bit)                        1.2 at tt     0.145       0.128       0.123       0.168
Model eye height (mVppd, model)                      141.3       119.0       194.6       131.7
Model eye against transistors (%)      20            4.7         7.4         4.1         3.1
Adaptation (word clocks, RTL, model)   50,000        2189        3312        2079        2682
Level inside the DAC rail (codes)      10            61          84          67          38
vbn settled before first bit (ns)      0             3.64        4.22        3.99        3.84
Model margin at 1e-12 (mVppd, model)   25 stretch    106.7       82.6        159.2       99.8
Model margin at 1e-12 (UI, model)      0.25 stretch  0.71        0.69        0.74        0.70
=====================================  ============  ==========  ==========  ==========  ==========

The die's slicer offsets, measured at the summer outputs in the cal state,
were -12.5 and +12.7 mV (data, even and odd) and +22.2 and +47.4 mV
(auxiliary) at tt, within 3 mV of that at the other corners. The logic
trimmed the data slicers to codes +7 and -7 at tt and trained the
auxiliary levels to codes 31 and 18.

The error bits never take both values, and at the slow corners some
disagree with the summer against the level that the logic trained on the
model. The StrongARM DAC moves its threshold by far less than the model's
code times step at codes 1 to 4 (slicer notes, section 3.10), and the
auxiliary slicer's level moves the data slicer's threshold, which the model
does not hold, so the auxiliary thresholds in the lane lie above the summer
on every sent one. Both are open items in ``signoff/pending``.

The same CI run carried the stretch rows with every wire load doubled at
ss_hot and ss_cold: 0 errors in 256 bits at both, eyes of 113.4 and
188.6 mVppd and 0.84 and 0.92 UI (model 5.4% and 0.8% away), residual
offsets of 5.57 and 3.51 mV, and interpolator INL of 4.9 and 6.1 degrees.

The energy at tt is broken down below, from the six group supplies of the
same tt lane run.

==========================  ===========
Group                       pJ/bit
==========================  ===========
termination bias            0.0013
CTLE                        0.0573
summers with DFE            0.0234
slicers and latches         0.0281
clock distribution          0.0284
deserialisers               0.0060
total                       0.145
==========================  ===========

4. Blocks at the corners
------------------------

The block figures below come from the blocks' own benches, run by hand on
the schematic at each corner (command named with each table).

The StrongARM threshold DAC is given below (``make slicer CORNER=...``,
input common mode 0.5 V). The step is taken over codes -40 to +40, where the
trim and the trained levels lie, and the level step over codes +40 to +127.

==================================  ========  ========  ========  ========
Figure                              tt        ss_hot    ss_cold   ff_cold
==================================  ========  ========  ========  ========
DAC step, codes -40 to +40 (mV)     3.20      3.01      2.69      3.21
DAC step, codes +40 to +127 (mV)    1.88      1.96      1.63      1.64
Threshold at code 127 (mV)          288.8     288.6     247.0     267.9
Settling after a code change (ns)   0.20      0.21      0.20      0.20
Settling after power-up (ns)        0.64      0.81      0.80      1.80
Shift for +12 mV on Ninp (mV)       -12.19    -11.95    -12.07    -11.95
Clock to output at 10 mV (ps)       26.4      35.0      30.6      20.4
==================================  ========  ========  ========  ========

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
Worst offset before trim (mV)       54.4      52.8      55.1      55.1
Worst offset after trim (mV), 8     8.54      5.58      none      9.56
CPU time (s)                        781       503       358       519
==================================  ========  ========  ========  ========

At ss_cold the logic ended one lane of seeds (garnet, heron) in adapt_fail,
so no residual was measured. The residual misses its limit at tt and ff_cold,
because the DAC moves the threshold by far less than a step, or the wrong
way, at codes 1 to 4, and because the auxiliary slicer's level moves the
data slicer's threshold by about 3.5 mV, which the model does not hold
(offset notes). Both are open items.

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
tap2                0           -1
data trim (dac_d)   7           -7
level (dac_a)       31          18
sel                 3           3
==================  ==========  ==========

ctle_code is 15, written from the model, and the align state set pi_code to
35. Ready came after 2189 word clocks. The logic bench (``make logic``, RTL
in Icarus against the model of the tt block figures in tests/cases, which
come from a blocks run of the earlier StrongARM DAC) passes its 11 cases:
reset with no unknown output, registers, bring-up to ready, a slicer offset
beyond the trim range (flagged trim failure), offsets loaded per slicer, a
tap at its rail (flagged), the retrim at the trained levels, the eye scan,
the error-stream pairing with shifts of -1, 0 and +1, and the PRBS7 and
PRBS31 checkers with injected errors. The planted SS-LMS sign fault makes 5
of them fail.

6. Simulation cost
------------------

A lane transient of 333 UI took 1489 to 1939 CPU seconds at a 2 ps step
(4.5 to 5.8 a UI) and 2201 at the 1 ps step of ff_cold, after the summer
(88 devices, from 158) and StrongARM (45, from 78) were rebuilt with fewer
devices. The block characterisation took 440 to 560
CPU seconds, the die's offsets 25 and the training 30. The offset bench
took 358 to 781 CPU seconds a corner and the slicer bench 190 to 265, both
by hand on a loaded machine.

The CI run of commit 0d72a9b on eight cores took 4611 s of wall time and
29234 s of CPU time, against the 60 minutes that the plan allows, so the
budget is not met. The sign-off spec check took 3960 s, the fault reruns
576 s, and the build and tests the remaining 75 s. In the spec check the
four lanes at the corners ran for 44 to 60 minutes on the shared cores, and
the two lanes with doubled wires started about 23 minutes after them and
ran for about 47 minutes. The run before these benches were
added (commit 22f2ab9, three lanes that reached their transient) took
3871 s.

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
``signoff/pending``.
