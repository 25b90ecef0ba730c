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
ab60d6d; the range holds in the sign-off run of commit 51ebe53).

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
benches apply the same wire loads and load each block with its next stage,
except the interpolator bench, which loads the clock nets with fixed
capacitors (section 5).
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

The figures below come from the sign-off run in CI of commit f953bfc
(``signoff run signoff/cinra.toml``, every bench at every corner), on the
schematic with estimated wire loads. That run predates the StrongARM's trim
pair, the regulated bias cell and the summer's headroom change, so the
table describes those earlier cells, except the energy row, which comes
from the lane runs of the present cells in the sign-off run in CI of commit
51ebe53 (256 to 258 bits compared, no error). The present cells' slicer,
kickback and summer figures are in section 5 and the slicer, kickback,
summer and bias notes, and the lane and offset rows at every corner are
rerun by the sign-off run of the present commit. The lane bench
characterises the blocks at the corner, measures the four slicer offsets,
the summer offsets and the DAC step of its mismatched die (seeds ibis and
juniper) and the DAC shifts of the single-bit codes on nominal paths, all
on staircases of the summer input, trains the SystemVerilog logic in Icarus
on the link model built from them, sets the bench clock phase at the
model's eye centre, and simulates the transistor lane of that die with the
logic's codes for 333 UI at a 2 ps maximum step (1 ps for the fast
process), comparing 256 to 258 bits of PRBS7 after 24 settling bits. A run
this short proves no low error rate, and the devices are noiseless in
transient. Model figures are estimates with the noise of the front end's
.noise run at CTLE code 15 (2.18 to 2.49 mV rms over the corners) and 1 ps
rms random jitter.

=====================================  ============  ==========  ==========  ==========  ==========
Figure                                 Limit         tt          ss_hot      ss_cold     ff_cold
=====================================  ============  ==========  ==========  ==========  ==========
PRBS7 errors (lane, schematic)         0             0 of 256    0 of 256    0 of 256    0 of 258
PRBS7 errors, RTL replay of the words  0             0 of 240    0 of 240    0 of 240    0 of 240
Eye height, worse summer (mVppd)       40 at ss      138.9       119.6       186.7       130.6
Eye width, worse summer (UI)           0.30 at ss    0.90        0.87        0.93        0.92
Error bits on a sent zero (lane)       0             0           0           0           0
Error bits against the summer (lane)   0             0           0           0           0
Both error values occur (lane)         yes           yes         yes         yes         yes
Energy (pJ/bit)                        1.2 at tt     0.165       0.155       0.143       0.182
Model eye height (mVppd, model)                      141.3       125.4       192.1       131.9
Model eye against transistors (%)      20            1.7         4.9         2.9         1.0
Adaptation (word clocks, RTL, model)   50,000        1798        1642        1762        1999
Level inside the DAC rail (codes)      10            91          104         92          79
vbn settled before first bit (ns)      0             3.64        4.22        3.99        3.84
vcm_ref settled before first bit (ns)  0             5.12        5.12        5.12        5.11
Kickback, every pi code (mV)           5             2.16        2.78        2.86        3.00
Pairing at all 64 pi codes (bits)      0             0 of 136    0 of 136    0 of 128    0 of 136
Residual offset, 8 seeds (mV)          8             4.54        3.54        3.50        3.54
Level error, auxiliary (mV)            8 (project)   15.0        15.5        27.3        26.3
Model margin at 1e-12 (mVppd, model)   25 stretch    106.7       89.0        156.8       100.3
Model margin at 1e-12 (UI, model)      0.25 stretch  0.71        0.69        0.74        0.71
Scan against transistor eye (%)        10 stretch    2.4         5.1         4.2         8.5
=====================================  ============  ==========  ==========  ==========  ==========

The RTL scans each path of the model of the corner's die at the trained
pi_code, and the scan row takes the worse path's height against the
transistor eye of the same path. The kickback and pairing rows come from
their own benches (section 5), and the offset rows from the offset bench's
eight seeds (section 5). In that run the auxiliary level error missed the
project's 8 mV at every corner.

In that run the die's slicer offsets, measured at the summer outputs in the
cal state, were -12.1 and +12.9 mV (data, even and odd) and +21.8 and +46.9
mV (auxiliary) at tt, and its summers' own offsets +3.6 and -12.9 mV. The
logic trimmed the data slicers to codes +4 and -3 at tt and trained the
auxiliary levels to codes 17 and 10.

Each error bit is checked against the summer output at its auxiliary clock
edge minus the level that the model gives its auxiliary code, with the
path's summer offset added, since the die's staircases refer the slicer
offsets past the summer's own intercept. Every error bit outside the 10 mV
guard band agrees at every corner. Without the summer offsets the tt lane
had 21 disagreements, and 29 with their sign reversed (lane notes, section
11).

The energy of the present cells is broken down below, from the six group
supplies of the lane runs in the sign-off run in CI of commit 51ebe53
(schematic), in pJ/bit. The termination bias group holds the bias cell and
the 20 uA reference. The logic is excluded.

==========================  ========  ========  ========  ========
Group                       tt        ss_hot    ss_cold   ff_cold
==========================  ========  ========  ========  ========
termination bias            0.0098    0.0090    0.0085    0.0110
CTLE                        0.0575    0.0540    0.0529    0.0609
summers with DFE            0.0161    0.0150    0.0143    0.0174
slicers and latches         0.0466    0.0452    0.0404    0.0503
clock distribution          0.0288    0.0255    0.0222    0.0349
deserialisers               0.0062    0.0059    0.0049    0.0072
total                       0.165     0.155     0.143     0.182
==========================  ========  ========  ========  ========

Every wire load doubled (wire_scale 2) stands in for layout on this kit.
The sign-off run reruns the lane at ss_hot and the offset and interpolator
benches at ss_cold with doubled wires, and ``make wires`` reruns all three
at both slow corners outside CI. The figures of ``make -j3 wires`` at commit
2814e68, whose design is that of f953bfc, are given below against those
with nominal wires from the sign-off run of commit f953bfc (schematic).
The doubled-wire figures of the sign-off run agree with them to the digits
given.

====================================  ==========  ==========  ==========  ==========
Figure                                ss_hot      ss_hot      ss_cold     ss_cold
                                      wires x1    wires x2    wires x1    wires x2
====================================  ==========  ==========  ==========  ==========
PRBS7 errors (lane)                   0 of 256    0 of 256    0 of 256    0 of 256
Eye height, worse summer (mVppd)      119.6       115.6       186.7       193.0
Eye width, worse summer (UI)          0.87        0.84        0.93        0.90
Error bits against the summer         0           0           0           0
Worst offset after trim (mV)          3.54        3.55        3.50        3.50
Worst level error, auxiliary (mV)     15.5        15.5        27.3        26.6
Interpolator INL (degrees)            5.01        4.90        6.36        6.05
====================================  ==========  ==========  ==========  ==========

The doubled wires cost 4.0 mV of eye height and 0.03 UI of width in the
ss_hot lane, and at ss_cold the eye grows by 6.3 mV while it narrows by
0.03 UI. The residual offsets and level errors move by less than 1 mV and
the INL by at most 0.31 degrees. Each lane run took 590 to 644 CPU s, each
offset run 359 to 389 and each interpolator run 84 to 92. In the sign-off
run of commit 23e15ae, whose cells were those of f953bfc, the doubled-wire
lane stopped before its transient, because the single-bit staircase of the
die measurement ended at 48 mV and code 8 of the auxiliary slicer went
beyond it. The staircase now reaches 60 mV, which also moved code -8 at
ss_hot from -46.32 to -47.77 mV.

5. Blocks at the corners
------------------------

The block figures below come from the blocks' own benches on the
schematic at each corner (command named with each table), in the sign-off
run in CI of commit f953bfc, before the trim pair, the regulated bias cell
and the summer change, unless another run is named.

The front end and the interpolator of the present cells are given below
(``make frontend CORNER=...`` and ``make pi CORNER=...``, in the sign-off
run in CI of commit 51ebe53; the frontend notes, section 2, give the
gain within 0.01 dB). Return loss is the worst from 10 MHz to 6 GHz at the
pad, referred to 100 ohm, and the CTLE loads are both summers. The
interpolator bench loads ci and cib with 9 fF, cq and cqb with 4 fF and ck
and ckb with 3 fF in place of the cells, so its INL leaves out the unequal
loading of the I and Q clocks.

=======================================  ========  ========  ========  ========
Figure                                   tt        ss_hot    ss_cold   ff_cold
=======================================  ========  ========  ========  ========
Return loss (dB), -10                    -17.05    -14.69    -14.67    -17.29
Isolation with cal_en (dB)               -106.7    -58.1     -126.0    -166.5
Compression at +-125 mV (dB)             0.72      1.18      0.51      0.37
Gain at 6 GHz over DC, code 15 (dB)      9.91      9.44      10.97     9.11
vcm_ref within 1% after the ramp (ns)    0.099     0.099     0.099     0.099
Interpolator steps a UI, 32              32        32        32        32
Interpolator reversals, 0                0         0         0         0
Interpolator INL (degrees), 15           4.79      5.04      6.37      3.35
=======================================  ========  ========  ========  ========

The StrongARM's threshold is set by a trim pair in parallel with its input
pair, of the same 4 fins on the same tail, whose gates sit on two resistor
legs from vdd that share a constant current of 254 units. The code steers
binary, cascoded units from one leg to the other, so the threshold is the
legs' voltage difference, and the unit current is a copy of vbn's (slicer
notes, sections 1.1 and 3.15). Each StrongARM hangs on a summer loaded as
in the lane, whose inputs sit at the CTLE output common mode of the corner
behind 800 ohm a side, and a series source adds the level at the summer
output. The trim step is taken over codes -40 to +40 and the level step
over codes +40 to +127, and the row judges whichever lies farther from
2.94 mV. The DNL covers codes -8 to +8 and the gaps from code 7 to 8 and
15 to 16. The figures below come from the slicer bench
(``make slicer CORNER=...``, schematic), at tt and ss_cold on the tree of
commit 9880e30 and at ss_hot and ff_cold on that of commit a1c2307 with the
same summer output common mode and the bias cell before, whose power-up
did not settle within the run (slicer notes, section 2.1).

==================================  ========  ========  ========  ========
Figure                              tt        ss_hot    ss_cold   ff_cold
==================================  ========  ========  ========  ========
Summer output common mode (V)       0.585     0.535     0.540     0.636
DAC step, codes -40 to +40 (mV)     2.92      3.17      2.91      2.62
DAC step, codes +40 to +127 (mV)    2.82      2.86      2.70      2.61
Threshold at code 127 (mV)          361.8     375.8     351.7     332.0
DNL, codes -8 to +8 and gaps        0.20      0.19      0.07      0.15
Gap, code 7 to 8 (steps)            1.13      1.06      1.04      0.98
Gap, code 15 to 16 (steps)          0.82      1.01      1.03      1.01
Settling after a code change (ns)   0.69      0.69      0.86      0.52
Settling after power-up (ns)        1.29      none      1.63      none
Shift over +12 mV on Ninp (ratio)   -0.970    -0.971    -0.989    -0.990
Kick of the auxiliary slicer (mV)   0.44      0.54      0.97      0.94
Clock to output (ps)                29.0      42.9      37.6      20.4
==================================  ========  ========  ========  ========

The step holds within a factor of 1.21 over the corners, where
the DAC before spanned 2.86, and the level step lies up to 10% below the
trim step, because the legs' common mode sits 60 to 75 mV below the
summer's. The kick is the disturbance of the data slicer's input at its
sampling instant by the auxiliary slicer at code +20, clocked 8 ps ahead,
through the shared summer output, driven from the bench's series source.
The sign-off run holds every corner to these rows on the present cells.

The auxiliary slicer's kick on the data slicer over every interpolator
code and over auxiliary codes is given below (``make kickback
CORNER=...``). One transient holds the clock receiver, the interpolator, a
reference path whose auxiliary clock is held low and one path for each
auxiliary code, each on a summer loaded as in the lane, with the level
driven through the summers' inputs behind the CTLE's 800 ohm. It steps
pi_code through all 64 codes, two data edges each (kickback notes,
section 1). Each figure is the largest difference of the data slicer's
differential input from the reference path's, from the data clock's 50%
crossing to the end of its integration. The figures below come from the
five-code form of the bench (auxiliary codes 0, +10, +55, -127 and +127)
on the trim pair, ``python3 -m benches.kickback --corner C`` with the cells
of commit 9880e30 at ff_cold and an earlier bias and summer at the other
corners (kickback notes, section 3.1). The sign-off form runs codes 0,
+25, -127 and +127.

==================================  ========  ========  ========  ========
Figure                              tt        ss_hot    ss_cold   ff_cold
==================================  ========  ========  ========  ========
Kickback (mV), 5                    9.29      6.16      7.97      12.13
Auxiliary code of the worst         +127      +127      +127      +127
Interpolator code of the worst      35        29        31        41
At auxiliary code 0 (mV)            8.20      5.18      6.95      10.70
At auxiliary code -127 (mV)         8.12      4.93      7.32      11.27
==================================  ========  ========  ========  ========

The row is missed at every corner (section 8). Every kick above 5 mV lies
at a data edge where the summer output sits at its high level, and it
follows that level and the auxiliary slicer's clock edges rather than its
code. With the level driven through the summer, the auxiliary StrongARM's
input pair takes and returns channel charge from the summer outputs at its
clock edges, 4 to 6% of the level, which the bench before did not see
because it added the level in series at the summer outputs.

Both transistor deserialisers, on one divider, were run at all 64
interpolator codes in the blocks bench (``make blocks CORNER=...``, run of
commit f953bfc), with the sel and the error-stream shift that the logic
gives each code, and the auxiliary input changing at each code's
interpolator phase plus the die's clock-to-output delay. One auxiliary bit
a code and path is compared, and the word in flight at each change of sel
is not compared, as the logic discards it (deserialiser notes, section 7).

==================================  ========  ========  ========  ========
Figure                              tt        ss_hot    ss_cold   ff_cold
==================================  ========  ========  ========  ========
Auxiliary bits off their data bit   0         0         0         0
Auxiliary bits compared             136       136       128       136
Codes taken one bit early           2         0         0         9
Codes taken one bit late            0         10        4         0
==================================  ========  ========  ========  ========

The start-up of the bias cell before its regulated reference is given below
(``make deck-bias CORNER=...`` at commit 4c56c7c, supply and iref ramped
from 0 in 100 ps, 660 fins of load on vbn).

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
state, and the slicer that sets it is named. The figures are those of the
cells of commit f953bfc.

===================================  ===========  ===========  ===========  ===========
Figure                               tt           ss_hot       ss_cold      ff_cold
===================================  ===========  ===========  ===========  ===========
Worst offset before trim (mV)        53.6         52.3         54.5         54.0
Worst offset after trim (mV), 8      4.54         3.54         3.50         3.54
Slicer with that residual            egret data   heron data   garnet data  basalt data
Worst level error, auxiliary (mV)    -15.0        -15.5        -27.3        -26.3
Level code of that slicer            +38          +22          +35          +54
===================================  ===========  ===========  ===========  ===========

Every lane of seeds reached ready at every corner. The level error is the
auxiliary threshold at its trained code less the level that the model
gives that code, and the project's row holds it to 8 mV, which those cells
miss at every corner. The worst is heron's at every corner, at the highest
level code of the eight seeds, and every seed's error has the same sign.
The model of that commit composed the bits of codes 16 and up at the shift
of code 8 over 8, while the DAC's codes added up to less as its current
lifted the tail. In
the slicer bench's search at tt, code 32 lay 8.8 mV and code 40 17 mV
below that composition (slicer notes, section 3.14, and offset notes,
section 4.6). The auxiliary slicer's code moved the data slicer's
threshold by at most 0.02 mV a code.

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
the sign-off run of commit f953bfc, before the trim pair, RTL in Icarus on
the model).

==================  ==========  ==========
Register            Even        Odd
==================  ==========  ==========
tap1                3           3
tap2                0           -1
data trim (dac_d)   4           -3
level (dac_a)       17          10
sel                 0           0
==================  ==========  ==========

ctle_code is 15, written from the model, and the align state set pi_code to
35. Ready came after 1798 word clocks. Adapt ends once no code has spanned
more than two codes for 256 word clocks and every code has stepped both up
and down within the last 256 to 319 word clocks.

The logic bench (``make logic``) runs the RTL in Icarus against the model
of tests/cases/blocks_tt.json, which ``make logic-figures`` writes from a
tt blocks run of the present cells, with their DAC tables and the die's
slicer offsets. The bench refuses a figures file without the DAC tables.
Its cases and their results in the sign-off run of commit f953bfc (29 s of
CPU time), on that commit's fixture of the cells before the trim pair, are
listed below.

=========================  ==================================================  ===========
Case                       Figures                                             Result
=========================  ==================================================  ===========
reset                      0 of 16 outputs unknown, every output at its        pass
                           reset value
registers                  49 checks, writes outside idle ignored              pass
bring_up_to_ready          ready after 1798 word clocks, codes within their    pass
                           marks of the pulse
offset_beyond_trim_range   one table step beyond code +127, trim_fail at the   pass
                           rail, never ready
trim_timeout               480 word clock time-out, trim_fail with dac_de at   pass
                           -20, never ready
trim_loaded_offsets        every trim code the one of its crossing nearer      pass
                           50% in the model
trim_round_offsets         dac_de -6 kept where -5 is nearer 50% by 0.035,     listed miss
                           dac_do 10 where 9 is nearer by 0.005
tap_at_rail                tap-2 sign reversed, adapt_fail, tap 2 at its rail  pass
retrim_at_trained_levels   each data code nearer 50% than its neighbours       pass
reset_during_adapt         reset 300 word clocks into adapt, fields and run    pass
                           written 2000 later, ready 1968 word clocks after
                           run
eye_scan                   auxiliary offsets +21.8 and +46.0 mV, scanned       pass
                           height 135.6 mV (even) and 145.9 mV (odd) against
                           the model's 144.6 and 150.4 mV
error_pairing              shifts -1, 0 and +1, no error bit off the model's   pass
prbs7_checker              13 injected errors counted                          pass
prbs31_checker             11 injected errors counted                          pass
=========================  ==================================================  ===========

On the RTL of commit 179158f the eye_scan case read 114.7 mV on both paths,
23.8% short of the model's eye (logic notes, section 3). The planted SS-LMS
sign fault makes 6 cases fail. The listed miss is a pair of trim
crossings midway between two codes, where the 128-bit trim count cannot
tell densities that lie 0.035 and 0.005 nearer 50% from their neighbours
(logic notes, section 3).

The logic goes through the stock OpenROAD flow on the kit's asap7 platform
(``make flow``). It is synthesised at the slow library corner, placed at
35% utilisation, repaired at the slow and fast corners, and routed. The
word inputs are constrained by the delays of the transistor deserialiser
after the falling edge of ck1g5, 21.1 to 43.2 ps over ss_hot, ss_cold and
ff_cold (``make word-delays``, deserialiser notes, section 6). The code
outputs, which change only between bring-up states, are held to one word
clock. Registers that are loaded before they are read carry no reset, so
they map to flip-flops without set or reset pins, and the tie cells of the
others are shared between neighbours after placement. The router runs up
to seven iterations and stops when no violation is left. The routed design
is timed with one library corner loaded at a time, with its extracted
parasitics, propagated clocks and a 5% early and late derate on cells and
nets. The figures of the sign-off run of commit f953bfc are given below.

==============================  ==========  ==========
Figure                          Limit       Value
==============================  ==========  ==========
Setup slack, slow corner (ns)   0           0.080
Hold slack, slow corner (ns)    0           0.040
Setup slack, fast corner (ns)   0           0.312
Hold slack, fast corner (ns)    0           0.018
Derate (%)                      5           5
Route violations                0           0
Cells placed                                6,331
Cell area (um2)                             891.9
Utilisation (%)                             37.6
CPU time (s)                                966
==============================  ==========  ==========

The planted layout fault writes the router's iteration bound as 2 where 7
belongs, and leaves 32 violations (``route_violations`` = 32) in 799
CPU s. A placement density slip is no fault on this design: the densest
placements that the flow accepts (a utilisation of 84%, a density add-on of
0.98, global placement stopped at an overflow of 0.5) all routed clean by
the router's sixth iteration, in 931 to 2,732 CPU s, and a denser one stops
at placement (flow notes, section 6). The plot ``doc/plots/logic_routed.png``
shows the routed layout of ``python3 -m benches.flow`` with the logic and
flow of commit f953bfc (flow notes, section 4).

7. Simulation cost
------------------

The CPU seconds of each bench run in the sign-off run in CI of commit
f953bfc are given below, as each bench prints them in its log under
``build/signoff/cinra`` (the lane and blocks benches print their
characterisation, training and lane parts, which are added here).

=====================  ======  ======  =======  =======  ==============
Bench                  tt      ss_hot  ss_cold  ff_cold  doubled wires
=====================  ======  ======  =======  =======  ==============
lane                   638     616     635      882      600 (ss_hot)
blocks                 318     310     322      325
offset                 344     338     349      354      339 (ss_cold)
slicer                 151     155     149      161
kickback               324     302     310      314
pi                     76      71      74       74       80 (ss_cold)
frontend               6       5       6        7
logic                  31
flow                   966
tap-2 fault, blocks    277     275     295      292
pi fault, pi           71      72      77       79
logic fault, logic     24
layout fault, flow     799
=====================  ======  ======  =======  =======  ==============

That run on eight cores took 1853 s of wall time and 12015 s of CPU time,
as .ci/run prints them, within the 45 minutes of the plan and above its
aim of 30 minutes. The spec check took 1411 s with up to eight bench runs
at a time and the fault reruns 416 s. Every bench run stayed under the
1,500 CPU s limit, the ff_cold lane by 618 s. The blocks bench's pairing
deck at all 64 interpolator codes took 156 to 167 CPU s of each blocks
run. The flow exceeds the 750 CPU s that the plan gives it, with detailed
routing at about 600 CPU s, and its layout fault, which stops the router
after iteration 2, stays under it. The sign-off run of commit 23e15ae,
whose doubled-wire lane stopped early (section 4), took 1674 s of wall
time and 11363 s of CPU time, with the flow at 1050 CPU s and its fault
at 846 CPU s. The CPU time of a bench moves by up to 20% from one CI run
to the next on this machine.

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

8. Not met
----------

Every part of the specification is built. The rows and cases that are not
met are listed below with their best figures and the run that made them.
Each stands in ``signoff/pending`` with its reason, and none is yet shown
out of reach.

=============================  =============================================  ==========================================
Item                           Best figure                                    Cause
=============================  =============================================  ==========================================
kickback                       6.16 mV at ss_hot (9.29 tt, 7.97 ss_cold,      the auxiliary StrongARM's input pair
(5 mV)                         12.13 ff_cold), auxiliary code +127,           takes and returns channel charge from
                               kickback bench on the trim pair, five-code     the summer outputs at its clock edges,
                               form (kickback notes, section 3)               4 to 6% of the level, and the summer's
                                                                              loads hold it through integration
summer_headroom_lane_input     2.0 mV of Vds margin at ss_cold and 16.2 mV    the tail at the largest lane input
(60 mV at both slow            at ss_hot against 60 (make                     (CTLE output 253.8 and 301.3 mV one-
corners)                       deck-summer_headroom, commit 9880e30)          sided at ss_hot and ss_cold)
ctle_headroom_lane_input       input device in triode at every corner at      the CTLE was changed only for its
                               its largest input (-27 to -86 mV)              crossed peaking
crossed_summer_headroom        -40.9 mV (pair) at x_ff_hot_lowv, 3.5 mV       as summer_headroom_lane_input, at the
                               (tail) at x_ss_cold_highv, at the lane's       crossed corners (make crossed on the
                               largest input                                  cells of commit 9880e30)
model_pairing_half_turn        no bench case compares the model and the       the two give the sample half a turn from
                               logic at that code                             the data code to different data bits
review_noise_band and          design review findings N4 to N10, not          section 6 of the design review
five more                      repaired yet
=============================  =============================================  ==========================================

The density slip that the planted layout fault was meant to be routes clean
on this design (section 6), so the layout fault is the router's iteration
bound instead.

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
frontend    frontend             pass              pass              pass              pass
summer      tb_summer_headroom   pass              pair -5.0 mV      pass              pass
pi          pi_sweep             pass              pass              pass              pass
clkbuf      tb_clkbuf            pass              pass              pass              pass
deser       tb_deser             pass              pass              pass              pass
divider     tb_divider           pass              pass              pass              pass
bias        tb_bias              pass              pass              pass              pass
slicer      tb_slicer            pass              pass              pass              pass
slicer      tb_slicer_dac        pass              pass              pass              pass
==========  ===================  ================  ================  ================  ================

The CTLE's gain at 6 GHz over DC at code 15 is 8.36 and 8.26 dB against
8 dB at x_ss_cold_rlow and x_ff_hot_highv, where its degeneration resistor
is at -15% (frontend notes, section 3.11). The summer before its headroom
change had -5.0 mV of Vds margin in its input pair (the dump pair 39.6 mV)
against 60 mV at x_ff_hot_lowv with 0.55 V at its input. Return loss
stays between -14.7 and -17.3 dB, the interpolator keeps 32 steps a UI with
no reversal and at most 6.6 degrees of INL, the deserialiser keeps at least
29.3 ps of setup and hold, vbn settles within 4.0 ns, and the DAC step of
the StrongARM of commit 1d60d5b (tb_slicer_dac, 200 ohm source at 0.5 V)
lies between 2.65 and 3.82 mV. At
x_ff_hot_lowv one threshold of tb_slicer_dac's search stayed unresolved,
which its row does not judge. The present summer misses its Vds margin at
the lane's largest input at three crossings, listed in section 8 and in
``signoff/pending``.

These results come from ``make crossed`` (``python3 -m benches.crossed``)
run in parts with ``--only``: the front end at commit 9880e30, the summer,
interpolator and bias at commit c51667a, before the summer change and the
regulated bias cell, the clock buffer, deserialiser, divider and
tb_slicer_dac at commit 1d60d5b, and tb_slicer at commit 7f4260f. At commit
1d60d5b tb_slicer stopped at both cold crossings, because the operating
point of the present StrongARM at -40 C failed without a shunt on every
node. The deck now carries the 10 Gohm shunt that the lane and the other
slicer decks use, and passes at every crossing. The StrongARM of slicer
notes section 3.14 and its trim pair (section 3.15) have not been run at
the crossings, so the two slicer rows of the table are those of the cell
before them.

10. Plots
---------

The plots in ``doc/plots`` other than the channel loss, the routed layout
and the scan grid are drawn by ``python3 -m benches.plots``, the second step
of ``make plots``, from the folders of finished lane runs. They were drawn
from ``make lane CORNER=tt`` and ``make lane CORNER=ss_hot`` at commit
2814e68, whose design is that of f953bfc, and the four took 15 CPU s, the
Icarus trace included.

``eye_tt.png`` shows both summer outputs of the tt lane (schematic, 256
bits of PRBS7 compared, no error), folded over plus and minus one UI around
each path's data clock edges from the first compared bit to the end of the
run. The marked openings of 138.9 mV (even) and 142.7 mV (odd) equal the
lane bench's own eye heights. That run took 677 CPU s, of which the
transistor lane took 431.

``eye_ss_hot.png`` shows the same for the ss_hot lane (schematic, 256 bits
compared, no error), with openings of 119.6 mV (even) and 120.1 mV (odd).
That run took 523 CPU s, of which the transistor lane took 321.

``bathtub_tt.png`` is a model estimate. The link model of the tt lane's
blocks figures, with the die's slicer offsets and the codes that the RTL
trained for the tt lane, spreads each sample by 2.32 mV rms of noise and by
1 ps rms of random jitter times its slope. The plot gives the error rate of
the worst pattern of each path against the sampling offset. Its widths at
1e-12 (0.715 UI even, 0.719 UI odd) agree with the model margin of 0.71 UI
in section 4.

``training_tt.png`` traces the codes of the RTL in Icarus at every word
clock from the run bit to 64 word clocks past ready, on the link model of
the same figures and die (``tb.trace``, run by ``make plots`` in
``build/work/trace/tt``). The logic reports ready after 1798 word clocks
from reset, as in the tt lane.

``scan_tt.png`` shows each path's count of the RTL's eye scan on the link
model of the same tt lane's die, at the trained codes, over pi_code 19 to
51 and scan_level -45 to +45 with 64 words a point (``python3 -m tb.scan
--plot`` on that run folder, model, 34 CPU s). The lane bench itself scans
each path at the trained pi_code with 256 words a point and compares the
heights with the transistor eye (``scan_eye_error_pct``).
