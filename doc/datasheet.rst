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

The figures below come from the sign-off run in CI of commit 22f2ab9
(``signoff run signoff/cinra.toml``) on the schematic with estimated wire
loads, at the corners of the specification. A run of the lane bench by hand
at tt (``make lane CORNER=tt``) gave the same lane figures. The lane bench characterises the blocks at
the corner, trains the SystemVerilog logic in Icarus on the link model built
from them, sets the bench clock phase at the model's eye centre, and
simulates the transistor lane with the logic's codes for 357 UI at a 2 ps
maximum step (1 ps for the fast process), comparing 258 bits of PRBS7 after 48 settling bits. A run this
short proves no low error rate, and the devices are noiseless in transient.
Model figures are estimates with 2.39 mV rms noise (tt, from the front end's
.noise run) and 1 ps rms random jitter.

=====================================  ============  ==========  ==========  ==========  ==========
Figure                                 Limit         tt          ss_hot      ss_cold     ff_cold
=====================================  ============  ==========  ==========  ==========  ==========
PRBS7 errors (lane, schematic)         0             0 of 258    not run     not run     0 of 258
PRBS7 errors, RTL replay of the words  0             0 of 240    not run     not run     0 of 240
Eye height, worse summer (mVppd)       40 at ss      135.4       not run     not run     99.5
Eye width, worse summer (UI)           0.30 at ss    0.84        not run     not run     0.87
Error bits on a sent zero (lane)       0             0           not run     not run     0
Error bits against the summer (lane)   0             22          not run     not run     13
Energy (pJ/bit)                        1.2 at tt     0.131                               0.146
Model eye height (mVppd, model)                      157.2       not run     not run     112.2
Model eye against transistors (%)      20            16          not run     not run     13
Adaptation (word clocks, RTL, model)   50,000        4586        not run     not run     2877
Model margin at 1e-12 (mVppd, model)   25 stretch    121         not run     not run     80
Model margin at 1e-12 (UI, model)      0.25 stretch  0.71        not run     not run     0.67
Return loss to 6 GHz (dB)              -10           -17.1       -14.7       -14.7       -17.3
CTLE compression, +-125 mV (dB)        1 at ss_cold  0.83        1.30        0.64        0.45
PI steps per UI                        32            32          32          32          32
PI reversals                           0             0           0           0           0
PI INL (deg of 6 GHz)                  15            4.8         5.0         6.4         3.3
=====================================  ============  ==========  ==========  ==========  ==========

"Not run" means that the bench stopped in the slicer characterisation. At
ss_hot and ss_cold the code-40 threshold of the coarse ramp lies outside the
fine ramp that follows, because the StrongARM DAC bias is still settling
after power-up (see the slicer and lane notes). The ff_cold lane runs at a
1 ps maximum step, because under 2 ps its transient stopped 6.49 ns in with
a time step too small (CI run of commit 6c4347b). At ff_cold the trained
auxiliary level sits at code 122 of 127, because the DAC step there is
0.61 mV against 1.43 mV at tt.

At tt the model's eye is 16% above the transistor eye. 22 error bits
disagree with the summer voltage against the level that the logic trained on
the model (66 codes of 1.43 mV), outside a 10 mV guard band. The DAC step
that the model takes is read before the DAC bias has settled, so the level
in the lane is not the one the model assumes. Both are open items.

The energy at tt is broken down below, from the six group supplies of the
same tt lane run.

==========================  ===========
Group                       pJ/bit
==========================  ===========
termination bias            0.0013
CTLE                        0.0571
summers with DFE            0.0233
slicers and latches         0.0145
clock distribution          0.0284
deserialisers               0.0059
total                       0.131
==========================  ===========

4. Logic
--------

The SystemVerilog logic captures the words on the rising edge of ck1g5,
makes one 16-bit word a 750 MHz cycle, and runs its bring-up sequencer
(trim, align, adapt, retrim, ready) with SS-LMS on both taps and the error
level of each path. Its registers, states and design failures are in the
logic notes. The codes that it trained on the tt model, which the tt lane
uses, are listed below (lane bench at tt, RTL in Icarus on the model).

==================  ==========  ==========
Register            Even        Odd
==================  ==========  ==========
tap1                2           3
tap2                -2          -1
data trim (dac_d)   1           1
level (dac_a)       66          66
sel                 3           3
==================  ==========  ==========

ctle_code is 15 and aux_phase_offset 49, both written from the model, and
the align state set pi_code to 36. Ready came after 4586 word clocks. The
logic bench (``make logic``, RTL in Icarus against the model of the tt
block figures in tests/cases) passes its 11 cases: reset with no unknown
output, registers, bring-up to ready, a slicer offset beyond the trim range
(flagged trim failure), offsets loaded per slicer, a tap at its rail
(flagged), the retrim at the trained levels, the eye scan, the error-stream
pairing with shifts of -1, 0 and +1, and the PRBS7 and PRBS31 checkers with
injected errors. The planted SS-LMS sign fault makes 5 of them fail.

5. Simulation cost
------------------

The CI run of commit 22f2ab9 took 3871 s of wall time on eight cores and
17839 s of CPU time, against the 60 minutes that the plan allows, so the
budget is not met. The sign-off spec check took 3084 s and its fault reruns
750 s after it. An earlier CI run of commit 6c4347b, with the ff_cold lane
at 2 ps and two hand-run decks beside it, took 4437 s. The longest path is a
lane at a corner whose slicer characterisation passes (tt, ff_cold, and
ss_cold with doubled wires): 11 to 14 minutes of characterisation while the
other benches start, then 32 to 40 minutes of transient. A tt lane bench alone takes about 44 wall minutes:
8 minutes of block characterisation with its decks side by side, 40 seconds
of training, and 35 minutes of transient (2086 CPU seconds, 5.8 a UI at a
2 ps step). The ff_cold lane at a 1 ps step takes 2281 CPU seconds of
transient.

The same run also carried the ss_cold lane with doubled wire loads, a
stretch row, whose slicer characterisation passed. It gave 0 errors in 256
bits, an eye of 164.0 mVppd and 0.85 UI against the model's 179.7 mVppd,
with the auxiliary level trained to code 125 of 127.

6. Not built
------------

The offset bench with its fixed-seed mismatch run, the OpenROAD flow, the
on-die scan in the model and the kickback measurement are not built, and no
input device carries a mismatch parameter yet. Each is listed in
``signoff/pending``.
