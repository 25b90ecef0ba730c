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

The link is DC-coupled, so the transmitter sets the pads' common mode, and
the termination's buffer holds vcm only with the pads open. The CTLE input
stays within its window of 0.45 to 0.55 V for a transmitter common mode of
0.450 to 0.550 V at every corner, where vcm follows the transmitter within
1.7 mV (frontend bench, tx_cm_min_v and tx_cm_max_v, sign-off run of commit
ab60d6d).

3. Operating conditions
-----------------------

The slice runs from 0.7 V plus or minus 5% on every supply group, at a
junction temperature of -40 to 125 C. Resistors and capacitors are the
kit's ideal elements with a spread of plus or minus 15%. Every bench runs
at the four corners below, whose names the rest of this datasheet uses.

===========  =======  =======  ========  ================  ==========
Corner       Process  vdd (V)  Temp (C)  rscale, cscale    wire_scale
===========  =======  =======  ========  ================  ==========
tt           tt       0.700    25        1.00              1
ss_hot       ss       0.665    125       1.15              1
ss_cold      ss       0.665    -40       1.15              1
ff_cold      ff       0.735    -40       0.85              1
===========  =======  =======  ========  ================  ==========

The loads and sources of the lane bench are listed below. The block
benches apply the same wire loads and load each block with its next stage.
Section 9 gives the crossed corners, and section 4 the lane with every wire
load doubled (wire_scale 2).

=================================  ==================================================
Item                               Condition
=================================  ==================================================
Wire load inside a cell            0.15 fF a net, times wire_scale
Wire load between cells            1 fF a net, times wire_scale
Pad and ESD                        150 fF a side
Channel                            5.4 mm package trace at each end, 5 in daughter
                                   card stripline, connector, backplane trace in FR4,
                                   14 dB pad to pad at 6 GHz (project's RLGC model)
Transmitter                        1000 mVppd from 50 ohm a side, one pole at 9 GHz,
                                   common mode 0.5 V (0.45 to 0.55 V, section 2)
Clocks                             6 GHz I and Q, 0.40 to 0.70 V a side, 30 ps edges,
                                   from 50 ohm a side
Reference current                  20 uA into iref
Logic inputs                       0.5 fF plus the wire load on every word, error
                                   word and ck1g5 output
Mismatch                           12 mV sigma of threshold voltage on each summer and
                                   slicer input device, fixed named seeds
=================================  ==================================================

4. Results
----------

The figures below come from the sign-off run in CI of commit ab60d6d
(``signoff run signoff/cinra.toml``, every bench at every corner), on the
schematic with estimated wire loads. The lane bench characterises the
blocks at the corner, measures the four slicer offsets, the summer offsets
and the DAC step of its mismatched die (seeds ibis and juniper) and the DAC
shifts of the single-bit codes on nominal paths, all on staircases of the
summer input, trains the SystemVerilog logic in Icarus on the link model
built from them, sets the bench clock phase at the model's eye centre, and
simulates the transistor lane of that die with the logic's codes for 333
UI at a 2 ps maximum step (1 ps for the fast process), comparing 256 to 258
bits of PRBS7 after 24 settling bits. A run this short proves no low error
rate, and the devices are noiseless in transient. Model figures are
estimates with the noise of the front end's .noise run at CTLE code 15
(2.18 to 2.49 mV rms over the corners) and 1 ps rms random jitter.

=====================================  ============  ==========  ==========  ==========  ==========
Figure                                 Limit         tt          ss_hot      ss_cold     ff_cold
=====================================  ============  ==========  ==========  ==========  ==========
PRBS7 errors (lane, schematic)         0             0 of 256    0 of 256    0 of 256    0 of 258
PRBS7 errors, RTL replay of the words  0             0 of 240    0 of 240    0 of 240    0 of 240
Eye height, worse summer (mVppd)       40 at ss      139.4       117.2       183.6       128.8
Eye width, worse summer (UI)           0.30 at ss    0.89        0.86        0.92        0.92
Error bits on a sent zero (lane)       0             0           0           0           0
Error bits against the summer (lane)   0             0           0           0           0
Both error values occur (lane)         yes           yes         yes         yes         yes
Energy (pJ/bit)                        1.2 at tt     0.147       0.131       0.125       0.172
Model eye height (mVppd, model)                      147.0       125.4       192.1       131.7
Model eye against transistors (%)      20            5.5         7.0         4.6         2.3
Adaptation (word clocks, RTL, model)   50,000        1829        1778        1777        1958
Level inside the DAC rail (codes)      10            90          101         89          82
vbn settled before first bit (ns)      0             3.64        4.22        3.99        3.84
vcm_ref settled before first bit (ns)  0             5.12        5.12        5.12        5.11
Model margin at 1e-12 (mVppd, model)   25 stretch    112.4       89.0        156.8       99.8
Model margin at 1e-12 (UI, model)      0.25 stretch  0.72        0.69        0.74        0.70
Scan against transistor eye (%)        10 stretch    6.9         1.1         3.0         8.2
=====================================  ============  ==========  ==========  ==========  ==========

The row of the scan against the transistor eye comes from the sign-off run
in CI of commit 224a50e, the first that has it. The RTL scans each path of
the model of the corner's die at the trained pi_code, and the row takes the
worse path's height against the transistor eye of the same path.

The die's slicer offsets, measured at the summer outputs in the cal state,
were -12.4 and +12.8 mV (data, even and odd) and +22.2 and +47.4 mV
(auxiliary) at tt, within 3 mV of that at the other corners, and its
summers' own offsets +3.7 and -12.8 mV. The logic trimmed the data slicers
to codes +4 and -3 at tt and trained the auxiliary levels to codes 17 and
11.

Each error bit is checked against the summer output at its auxiliary clock
edge minus the level that the model gives its auxiliary code, with the
path's summer offset added, since the die's staircases refer the slicer
offsets past the summer's own intercept. Every error bit outside the 10 mV
guard band agrees at every corner. Without the summer offsets the tt lane
had 21 disagreements, and 29 with their sign reversed (lane notes, section
11).

The energy at tt is broken down below, from the six group supplies of the
same tt lane run. The termination's share is now that of a settled
common-mode reference (section 5).

==========================  ===========
Group                       pJ/bit
==========================  ===========
termination bias            0.0036
CTLE                        0.0573
summers with DFE            0.0234
slicers and latches         0.0284
clock distribution          0.0284
deserialisers               0.0062
total                       0.147
==========================  ===========

The lane, offset and interpolator benches were run again at both slow
corners with every wire load doubled (``make wires`` at commit 7f4260f,
schematic, outside CI), which stands in for layout on this kit. Every run
ended normally. The figures are given below against those with nominal
wires from the sign-off run of commit 05fa22b, whose cells and logic were
those of commit 7f4260f. In the sign-off run of commit ab60d6d the stretch
rows with doubled wires gave 0 PRBS7 errors in 256 bits, 114.2 mVppd and
0.84 UI for the ss_hot lane, a worst residual offset of 4.54 mV at ss_cold
and 6.05 degrees of interpolator INL at ss_cold.

====================================  ==========  ==========  ==========  ==========
Figure                                ss_hot      ss_hot      ss_cold     ss_cold
                                      wires x1    wires x2    wires x1    wires x2
====================================  ==========  ==========  ==========  ==========
PRBS7 errors (lane)                   0 of 256    0 of 256    0 of 256    0 of 256
Eye height, worse summer (mVppd)      117.2       113.8       190.2       193.2
Eye width, worse summer (UI)          0.86        0.84        0.91        0.92
Error bits against the summer         0           0           0           0
Worst offset after trim (mV)          5.57        4.56        4.53        4.54
Worst level error, auxiliary (mV)     15.6        15.4        21.2        20.3
Interpolator INL (degrees)            5.01        4.90        6.36        6.05
====================================  ==========  ==========  ==========  ==========

5. Blocks at the corners
------------------------

The block figures below come from the blocks' own benches on the
schematic at each corner (command named with each table), in the sign-off
run in CI of commit ab60d6d unless another run is named. The front end,
interpolator and slicer figures are the same as in the run of commit
05fa22b to the digits given.

The front end and the interpolator are given below (``make frontend
CORNER=...`` and ``make pi CORNER=...``). Return loss is the worst from 10
MHz to 6 GHz at the pad, referred to 100 ohm, and the CTLE loads are both
summers.

=======================================  ========  ========  ========  ========
Figure                                   tt        ss_hot    ss_cold   ff_cold
=======================================  ========  ========  ========  ========
Return loss (dB), -10                    -17.05    -14.69    -14.67    -17.29
Isolation with cal_en (dB)               -106.7    -58.1     -126.0    -166.9
Compression at +-125 mV (dB)             0.83      1.30      0.64      0.45
CTLE peaking, code 15 (dB)               9.47      9.05      10.54     8.65
vcm_ref within 1% after the ramp (ns)    0.099     0.099     0.099     0.099
Interpolator steps a UI, 32              32        32        32        32
Interpolator reversals, 0                0         0         0         0
Interpolator INL (degrees), 15           4.78      5.01      6.36      3.35
=======================================  ========  ========  ========  ========

The StrongARM threshold DAC is given below (``make slicer CORNER=...``). Each StrongARM hangs on a summer loaded as in the lane, whose
inputs sit at the CTLE output common mode of the corner behind 800 ohm a
side, and a series source adds the level at the summer output. The trim
step is taken over codes -40 to +40 and the level step over codes +40 to
+127, and the row judges whichever lies farther from 2.94 mV.

==================================  ========  ========  ========  ========
Figure                              tt        ss_hot    ss_cold   ff_cold
==================================  ========  ========  ========  ========
Summer output common mode (V)       0.516     0.453     0.459     0.580
DAC step, codes -40 to +40 (mV)     3.29      4.21      3.69      2.53
DAC step, codes +40 to +127 (mV)    2.57      2.95      2.84      1.96
Threshold at code 127 (mV)          350.2     420.2     390.1     267.6
Settling after a code change (ns)   1.69      1.53      0.36      0.36
Settling after power-up (ns)        none      none      none      none
Shift for +12 mV on Ninp (mV)       -12.03    -11.93    -11.99    -12.02
Kick of the auxiliary slicer (mV)   2.85      1.54      1.73      2.90
Clock to output (ps)                27.2      38.7      33.8      20.0
==================================  ========  ========  ========  ========

The step follows the summer output common mode, so over the corners it
spans a factor of 2.1 against the 1.5 that slicer_dac_step allows, and
misses the row at ss_hot, ss_cold and ff_cold. The change from code 0 to
+127 at tt and ss_hot, and the power-up at code +127 at every corner, end
on decisions that still alternate at the end of the 2.6 ns run, so no
settling time is given ("none"). The cause found is the DAC's unit source
nodes, which float and which the threshold follows for several ns (slicer
notes, section 3.11). The three rows are listed in ``signoff/pending``. The
kick is the disturbance of the data slicer's input at its sampling instant
by the auxiliary slicer at code +20, clocked 8 ps ahead, through the shared
summer output.

The shifts of the single-bit codes, from which the link model composes
every code (model notes, section 3.5), are given below in mV at the summer
output, from nominal paths of summer, data slicer and auxiliary slicer in
the lane bench's staircases.

========  =======  =======  =======  =======  =======  =======  =======  =======
Corner    +1       +2       +4       +8       -1       -2       -4       -8
========  =======  =======  =======  =======  =======  =======  =======  =======
tt        +4.20    +7.18    +11.66   +27.99   -6.25    -10.73   -15.21   -31.60
ss_hot    +5.89    +10.39   +16.38   +37.12   -9.11    -15.10   -21.06   -43.21
ss_cold   +5.49    +9.97    +14.46   +33.83   -7.98    -12.47   -18.45   -37.83
ff_cold   +3.55    +6.54    +9.54    +21.53   -3.93    -6.91    -9.90    -23.27
========  =======  =======  =======  =======  =======  =======  =======  =======

The bias cell's start-up is given below (``make deck-bias CORNER=...`` at
commit 4c56c7c, supply and iref ramped from 0 in 100 ps, 660 fins of load
on vbn).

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
include the summer's own. The residual is the worst of the data slicers at
their retrim codes and the auxiliary slicers at the codes of the trim
state, and the slicer that sets it is named.

==================================  ==========  ==========  ==========  ==========
Figure                              tt          ss_hot      ss_cold     ff_cold
==================================  ==========  ==========  ==========  ==========
Worst offset before trim (mV)       54.2        52.9        55.0        54.9
Worst offset after trim (mV), 8     3.53        5.57        4.53        4.53
Slicer with that residual           heron aux   fennel aux  fennel aux  egret aux
Worst level error, auxiliary (mV)   10.5        11.1        21.2        14.5
==================================  ==========  ==========  ==========  ==========

Every lane of seeds reached ready at every corner. The level error is the
auxiliary threshold at its trained code less the level that the model
gives that code, and the project's row holds it to 8 mV, which it misses
at every corner. The worst is heron's at every corner, whose auxiliary
pair carries +29.2 and -15.3 mV of delvtrand, so its DAC moves the
threshold by less than the nominal paths' table, and the upper bits of the
DAC do not add up to the table's codes 8 (offset notes, section 4.6). The
auxiliary slicer's code moved the data slicer's threshold by at most 0.02
mV a code.

6. Logic
--------

The SystemVerilog logic captures the words on the rising edge of ck1g5,
makes one 16-bit word a 750 MHz cycle, and runs its bring-up sequencer
(trim, align, adapt, retrim, ready) with SS-LMS on both taps and the error
level of each path. The 750 MHz clock is divided from ck1g5 inside the
logic and declared on a gate after the divider register, and the
error-stream shift select, look-ahead bits and vote sums are registered
ahead of the SS-LMS counters. During an eye scan each auxiliary slicer sits
at scan_level plus its own trim code, and each path keeps its own count
(scan_count_e, scan_count_o). run resets to 0, so the host writes ctle_code
and aux_phase_offset, which are accepted only while the sequencer is idle,
and then sets run. The registers, states and design failures are in the
logic notes. The codes that the logic trained on the tt model of the
lane's die, which the tt lane uses, are listed below (lane bench at tt in
the sign-off run of commit ab60d6d, RTL in Icarus on the model).

==================  ==========  ==========
Register            Even        Odd
==================  ==========  ==========
tap1                3           4
tap2                -1          -1
data trim (dac_d)   4           -3
level (dac_a)       17          11
sel                 3           3
==================  ==========  ==========

ctle_code is 15, written from the model, and the align state set pi_code to
35. Ready came after 1829 word clocks. Adapt ends once no code has spanned
more than two codes for 256 word clocks and every code has stepped both up
and down within the last 256 to 319 word clocks.

The logic bench (``make logic``) runs the RTL in Icarus against the model
of tests/cases/blocks_tt.json, which ``make logic-figures`` writes from a
tt blocks run of the present cells, with their DAC tables and the die's
slicer offsets. The bench refuses a figures file without the DAC tables.
Its cases and their results in the sign-off run of commit ab60d6d (35 s of
CPU time) are listed below.

=========================  ==================================================  ===========
Case                       Figures                                             Result
=========================  ==================================================  ===========
reset                      0 of 16 outputs unknown, every output at its        pass
                           reset value
registers                  49 checks, writes outside idle ignored              pass
bring_up_to_ready          ready after 1829 word clocks, codes within their    pass
                           marks of the pulse
offset_beyond_trim_range   one table step beyond code +127, trim_fail at the   pass
                           rail, never ready
trim_timeout               480 word clock time-out, trim_fail with dac_de at   pass
                           -20, never ready
trim_loaded_offsets        every trim code the one of its crossing nearer      pass
                           50% in the model
trim_round_offsets         dac_ae -13 kept where -12 is nearer 50% by 0.03     listed miss
tap_at_rail                tap-2 sign reversed, adapt_fail, tap 2 at its rail  pass
retrim_at_trained_levels   each data code nearer 50% than its neighbours       pass
reset_during_adapt         reset 300 word clocks into adapt, fields and run    pass
                           written 2000 later, ready 2080 word clocks after
                           run
eye_scan                   auxiliary offsets +22.2 and +46.0 mV, scanned       pass
                           height 142.6 mV (even) and 139.4 mV (odd) against
                           the model's 150.4 mV
error_pairing              shifts -1, 0 and +1, no error bit off the model's   pass
prbs7_checker              13 injected errors counted                          pass
prbs31_checker             11 injected errors counted                          pass
=========================  ==================================================  ===========

On the RTL of commit 179158f the eye_scan case read 114.7 mV on both paths,
23.8% short of the model's eye (logic notes, section 3). The planted SS-LMS
sign fault makes 6 cases fail. The listed miss is a trim crossing midway
between two codes, where the 128-bit trim count cannot tell the densities
0.271 and 0.761 apart from 50% by their difference of 0.03, and the two
thresholds lie less than 0.1 mV apart.

The logic goes through the stock OpenROAD flow on the kit's asap7 platform
(``make flow``). It is synthesised at the slow library corner, placed at
35% utilisation, repaired at the slow and fast corners, and routed. The
word inputs are constrained by the delays of the transistor deserialiser
after the falling edge of ck1g5, 21.1 to 43.2 ps over ss_hot, ss_cold and
ff_cold (``make word-delays``, deserialiser notes, section 6). The code
outputs, which change only between bring-up states, are held to one word
clock. The routed design is timed with one library corner loaded at a time,
with its extracted parasitics, propagated clocks and a 5% early and late
derate on cells and nets. The figures of the sign-off run of commit ab60d6d
are given below.

==============================  ==========  ==========
Figure                          Limit       Value
==============================  ==========  ==========
Setup slack, slow corner (ns)   0           0.084
Hold slack, slow corner (ns)    0           0.049
Setup slack, fast corner (ns)   0           0.306
Hold slack, fast corner (ns)    0           0.020
Derate (%)                      5           5
Route violations                0           0
Cells placed                                7,271
Cell area (um2)                             945.7
Utilisation (%)                             39.0
CPU time (s)                                1,159
==============================  ==========  ==========

The planted fault, a placement density add-on of 0.98 where 0.10 belongs,
left 1 violation after the router's last iteration (``route_violations`` =
1) in 1,433 CPU s. The plot ``doc/plots/logic_routed.png`` shows the routed
layout of ``make flow`` at commit ab60d6d.

7. Simulation cost
------------------

The CPU seconds of each bench run in the sign-off run in CI of commit
ab60d6d are given below, as each bench prints them in its log under
``build/signoff/cinra`` (the lane and blocks benches print their
characterisation, training and lane parts, which are added here).

=====================  ======  ======  =======  =======  ==============
Bench                  tt      ss_hot  ss_cold  ff_cold  doubled wires
=====================  ======  ======  =======  =======  ==============
lane                   713     670     689      1032     622 (ss_hot)
blocks                 223     208     218      220
offset                 366     354     368      366      345 (ss_cold)
slicer                 191     185     199      190
pi                     89      89      88       92       97 (ss_cold)
frontend               6       7       7        8
logic                  35
flow                   1159
tap-2 fault, blocks    206     213     222      211
pi fault, pi           94      93      97       99
logic fault, logic     32
flow fault, flow       1433
=====================  ======  ======  =======  =======  ==============

That run on eight cores took 1793 s of wall time and 11601 s of CPU time,
as .ci/run prints them, within the 45 minutes of the plan and above its
aim of 30 minutes. The spec check took 1265 s with up to eight bench runs
at a time and the fault reruns 501 s. Every bench run stayed under the
1,500 CPU s limit, the flow's fault rerun by 67 s. The flow runs four
threads beside the other benches, and every other bench took 1.6 to 1.9
times the CPU time of the run of commit 05fa22b (974 s of wall time and
5340 s of CPU time), in which the flow did not yet run, although the
front end, interpolator and slicer decks are unchanged. The flow and its fault exceed the 750 CPU s that the plan gives
each. Their detailed routing takes about 800 and 980 CPU s, its first two
iterations each route every net, and pin access and those iterations take
the same CPU time at two and four threads (flow notes, section 5.6).

The sign-off run in CI of commit 224a50e, which adds the eye scan to the
lane bench (about 15 CPU s a run) and the plots, took 2026 s of wall time
and 13002 s of CPU time. Its flow took 1270 CPU s and the flow's fault
rerun 1517 CPU s, 17 s over the 1,500 CPU s limit of a bench run, with the
same figures as before (route_violations 1), and the ff_cold lane 1157 CPU
s. The flow's fault rerun therefore sits at the limit, and the CPU time of
every bench moves by up to 15% from one CI run to the next on this
machine.

The levers of the earlier reduction of the CI time were the following. Every source time in every deck is written
at full precision, which halved the time points of the lane (8525 to 4102
in a 6 ns window at tt) and its CPU time. The 1 ps slicer threshold ramps
of the characterisation are gone, and the model takes the DAC step, the
offsets and the clock-to-output delay from the die's staircases, so each
threshold is searched once. The front end's noise runs at one CTLE code,
the offset bench solves its operating points by source stepping and its
front end's AC analyses from one operating point, and the slicer bench
searches each threshold once in one transient. Every bench process runs
one BLAS thread, since idle BLAS threads spinning on a full machine had
multiplied the CPU time of the Python parts.

8. Not built
------------

The kickback bench over every interpolator code and the error pairing over
all 64 codes on the transistor deserialiser are not built. Each open item is
listed in ``signoff/pending`` with its figure.

9. Crossed corners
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
hold, vbn settles within 4.0 ns, and the DAC step of the present StrongARM
(tb_slicer_dac, 200 ohm source at 0.5 V) lies between 2.65 and 3.82 mV. At
x_ff_hot_lowv one threshold of tb_slicer_dac's search stayed unresolved,
which its row does not judge. The three misses are listed in
``signoff/pending``.

These results come from ``make crossed`` (``python3 -m benches.crossed``)
run in parts with ``--only``: the front end, summer, interpolator and bias
at commit c51667a, the clock buffer, deserialiser, divider and
tb_slicer_dac at commit 1d60d5b, and tb_slicer at commit 7f4260f. At commit
1d60d5b tb_slicer stopped at both cold crossings, because the operating
point of the present StrongARM at -40 C failed without a shunt on every
node. The deck now carries the 10 Gohm shunt that the lane and the other
slicer decks use, and passes at every crossing.

10. Plots
---------

The plots in ``doc/plots`` other than the channel loss and the routed
layout are drawn by ``python3 -m benches.plots``, the second step of ``make
plots``, from the folders of finished lane runs. The four took 18 CPU s,
the Icarus trace included.

``eye_tt.png`` shows both summer outputs of ``make lane CORNER=tt`` at
commit ab60d6d (schematic, 256 bits of PRBS7 compared, no error), folded
over plus and minus one UI around each path's data clock edges from the
first compared bit to the end of the run. The marked openings of 139.4 mV
(even) and 144.8 mV (odd) equal the lane bench's own eye heights.

``eye_ss_hot.png`` shows the same for ``make lane CORNER=ss_hot`` at commit
e8817c9, whose design is that of ab60d6d (schematic, 256 bits compared, no
error), with openings of 117.2 mV (even) and 117.5 mV (odd). That run took
710 CPU s, of which the transistor lane took 495.

``bathtub_tt.png`` is a model estimate. The link model of the tt blocks
figures that the logic bench uses, with the die's slicer offsets and the
codes that the RTL trained for the tt lane, spreads each sample by 2.32 mV
rms of noise and by 1 ps rms of random jitter times its slope. The plot
gives the error rate of the worst pattern of each path against the
sampling offset. Its widths at 1e-12 (0.719 UI even, 0.718 UI odd) agree
with the model margin of 0.72 UI in section 4.

``training_tt.png`` traces the codes of the RTL in Icarus at every word
clock from the run bit to 64 word clocks past ready, on the link model of
the same figures and die (``tb.trace``, run by ``make plots`` in
``build/work/trace/tt``). The logic reports ready after 1829 word clocks
from reset, as in the tt lane.

``scan_tt.png`` shows each path's count of the RTL's eye scan on the link
model of the tt lane's die, at the trained codes, over pi_code 19 to 51 and
scan_level -45 to +45 with 64 words a point (``python3 -m tb.scan --plot``
on the tt lane run of section 14 of the lane notes, model). The lane bench
itself scans each path at the trained pi_code with 256 words a point and
compares the heights with the transistor eye (``scan_eye_error_pct``).
