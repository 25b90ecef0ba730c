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

The figures below come from one sign-off run (``signoff run
signoff/cinra.toml``) on the schematic with estimated wire loads, at the
corners of the specification. The lane bench trains the codes on the link
model at the corner, sets the bench clock phase at the model's eye centre,
and simulates the transistor lane for about 400 UI, comparing 298 bits of
PRBS7 after 64 settling bits. A run this short proves no low error rate, and
the devices are noiseless in transient.

=====================================  ============  ==========  ==========  ==========  ==========
Figure                                 Limit         tt          ss_hot      ss_cold     ff_cold
=====================================  ============  ==========  ==========  ==========  ==========
PRBS7 errors (lane, schematic)         0             0 of 298    not run     not run     not run
Eye height, worse summer (mVppd)       40 at ss      68.5        not run     not run     not run
Eye width, worse summer (UI)           0.30 at ss    0.92        not run     not run     not run
Energy (pJ/bit)                        1.2 at tt     0.131
Return loss to 6 GHz (dB)              -10           -17.1       -14.7       -14.7       -17.3
CTLE compression, +-125 mV (dB)        1 at ss_cold  0.83        1.30        0.64        0.45
PI steps per UI                        32            32          32          32          32
PI reversals                           0             0           0           0           0
PI INL (deg of 6 GHz)                  15            4.8         5.0         6.4         3.3
Model eye height (mVppd, model)                      169
Model margin at 1e-12 (mVppd, model)   25 stretch    133                                 82
=====================================  ============  ==========  ==========  ==========  ==========

"Not run" means the lane bench stopped before its transient. At ss_hot and
ss_cold the slicer characterisation found no stable code-40 threshold (the
DAC bias settles slowly after power-up), and at ff_cold the recorded run
found no initial operating point, which 10 Gohm on every node has since
fixed (see the lane notes). The model's eye is 2.5 times the transistor
eye at tt. The model is linear, and the error level that it trains (93 mV)
sits at the top of the transistor summer samples, so the transistor error
stream fires rarely and 20 error bits disagree with the summer voltage
outside the 10 mV guard band. Both are open items.

The energy at tt is broken down below, from the six group supplies of the
lane bench.

==========================  ===========
Group                       pJ/bit
==========================  ===========
termination bias            0.0013
CTLE                        0.0574
summers with DFE            0.0234
slicers and latches         0.0145
clock distribution          0.0284
deserialisers               0.0060
total                       0.131
==========================  ===========

4. Not run
----------

The offset bench with its fixed-seed mismatch run, the SystemVerilog logic
and its cocotb bench, the OpenROAD flow, the on-die scan in the model and
the kickback measurement are not built. The lane with doubled wire loads
ran no transient at ss_hot and ss_cold for the reasons above. Each is listed
in ``signoff/pending``.
