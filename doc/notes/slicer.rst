=====================
Slicer design notes
=====================

1. Design
=========

Each slicer is a ``strongarm`` cell followed by an ``sr_latch`` cell. All
four slicers of the lane use the same pair of cells.

1.1 StrongARM
-------------

The StrongARM is built from SLVT devices. A clocked tail (28 fins) feeds a
4-fin input pair whose drains are the integration nodes xp and xn. A
cross-coupled pair (10-fin NMOS on the integration nodes, 4-fin PMOS to
vdd) drives outp and outn. While clk is low, 3-fin PMOS devices hold both
outputs and 6-fin PMOS devices both integration nodes at vdd. Two 0.12 fF
capacitors couple each input to the opposite integration node and cancel
part of the kickback. The input devices carry the mismatch parameters dvtp
(Ninp) and dvtn (Ninn), 0 by default.

The threshold is set by a trim pair, Ntrimp and Ntrimn, in parallel with
the input pair on the same tail and at the same 4 fins. Ntrimp drains into
xp with its gate at tp, and Ntrimn into xn with its gate at tn. The two
pairs draw equal currents from each integration node when inp - inn equals
tn - tp, whatever the level, so the threshold is the trim voltage tn - tp
itself and the pairs' large-signal curves cancel. The trim pair acts
during integration, as the input pair does.

The trim voltage comes from two resistor legs, Rtp from vdd to tp and Rtn
from vdd to tn, that share a constant current of 254 units of 0.31 uA. A
fixed bank of 127 unit fins always feeds leg x, and each magnitude bit k
steers 2^k unit fins to leg x when it is set and to leg y when it is clear.
Leg x therefore carries 127 + m units and leg y 127 - m for magnitude m, so
tn - tp is 2m units times Rt and the legs' common mode, vdd less 127 units
times Rt, does not move with the code. The sign switches (Nxp, Nxn, Nyp,
Nyn) hand leg x to tp for a positive code, so tp falls and inp must exceed
inn by the threshold before outp falls, and to tn for a negative code.
Code 0 and code -0 both leave the legs equal, so code 0 has no offset of
its own.

Every unit is a nmos_lvt on vbt behind a nmos_lvt cascode on vcas, so its
drain does not move when its bit steers and the switching does not kick
vbt. vbt is a 64-fin diode fed 19.7 uA by a PMOS copy of one vbn mirror fin
(0.31 uA a fin), and vcas sits 110 mV above a replica of that diode through
5.6 kohm, fed by a copy of its own, so the cascode gate never starves the
unit diode while it recovers from a kick. The unit current is thus
referenced to the bias current, and the step is twice a unit current times
Rt, 2.9 mV at tt.

Two 4 fF capacitors on xp and xn restore the integration gain that the trim
pair's current takes away. Without them the decision depended on the last
one by 2.2 mV at code 0, against 0.3 mV with the cell before (section
3.15). The legs carry 20 fF each, so the kick of the trim pair's gates
recovers within a period.

The cell holds 70 BSIM-CMG devices, of which 11 form the latch core, 2 the
trim pair and 57 the DAC and its bias.

The devices and their sizes are listed below.

=========================  =========  ======================  ====================================
Instance                   Model      Fins or value           Role
=========================  =========  ======================  ====================================
Ntail                      nmos_slvt  28                      clocked tail
Ninp, Ninn                 nmos_slvt  4                       input pair
Ntrimp, Ntrimn             nmos_slvt  4                       trim pair, gates at tp and tn
Ncrossp, Ncrossn           nmos_slvt  10                      cross-coupled NMOS
Npullp, Npulln             pmos_slvt  4                       cross-coupled PMOS
Nresetp, Nresetn           pmos_slvt  3                       output reset
Nprechp, Nprechn           pmos_slvt  6                       integration node reset
Cneutp, Cneutn             capacitor  0.12 fF                 input to opposite integration node
Cxp, Cxn                   capacitor  4 fF                    integration gain
Rtp, Rtn                   resistor   4.3 kohm                trim legs from vdd
Ctp, Ctn                   capacitor  20 fF                   trim gate hold
Nref                       nmos_lvt   1                       vbn mirror fin, 4.9 uA
Npref                      pmos_lvt   4                       diode of the copies
Npunit, Npcopy             pmos_lvt   16, 16                  19.7 uA into vbt and into vcas
Nbt, Nbc                   nmos_lvt   64, 64                  unit diode and its replica
Rcas                       resistor   5.6 kohm                cascode gate 110 mV above the replica
Cbt, Ccas                  capacitor  20 fF, 2 fF             bias holds
Nsignp, Nsignn             pmos_slvt  1, 1                    sign inverter (signb)
Nxp, Nxn, Nyp, Nyn         nmos_slvt  16                      sign switches, legs to tp and tn
Nfix, Nfixc                nmos_lvt   127                     fixed half-scale current of leg x
Nfixsw                     nmos_slvt  18                      always on, matches the bit switches
Nu<k>, Nc<k>               nmos_lvt   2^k                     units and their cascodes
Nx<k>, Ny<k>               nmos_slvt  1, 1, 1, 1, 2, 4, 8     steering switches to legs x and y
Nip<k>, Nin<k>             slvt       1                       complement of bit k (PMOS, NMOS)
=========================  =========  ======================  ====================================

1.2 SR latch
------------

The latch is a NAND SR latch on the active-low StrongARM outputs (sp is
outp, sn is outn). Each NAND is skewed: the PMOS on the set input has 6
fins and drives its output into the tap-1 load, while the PMOS and the
two-device NMOS stack on the fed-back output are 1-fin keepers. The set
input sits at the bottom of the NMOS stack, so its gate load does not
depend on the stored state. An assist moves both outputs together: an
inverter on sp (2-fin PMOS, 1-fin NMOS, so it trips above the common droop
of sp and sn) drives a 6-fin NMOS that pulls qb down, and the same on sn
pulls q down. One-fin inverters make qd (from qb) and qdb (from q) for tap
2 and the deserialiser.

The ports of both cells are listed below.

==========  ==========  ==================================================
Cell        Port        Use
==========  ==========  ==================================================
strongarm   inp, inn    summer output, common mode 0.50 to 0.60 V
strongarm   clk         CMOS clock, samples on the rising edge
strongarm   outp, outn  active low, both high while clk is low
strongarm   dac[7:0]    static CMOS code, bit 7 sign, bits 6:0 magnitude
strongarm   vbn         reference of the trim DAC's unit current
sr_latch    sp, sn      outp, outn of the StrongARM
sr_latch    q, qb       far tap-1 pair of the other path's summer
sr_latch    qd, qdb     tap 2 and the deserialiser
==========  ==========  ==================================================

2. Results
==========

2.1 Threshold DAC
-----------------

The DAC figures come from the schematic, each from one run of ``python3 -m
benches.slicer --corner C`` (the sign-off command, without
``--near-zero``) at the corner of its column. The bench drives each
``strongarm`` from a ``summer`` loaded as in the lane. Each path holds a
summer, a data and an auxiliary StrongARM with their ``sr_latch`` cells, and
1 fF of wire on every net between them. One ``bias`` cell feeds every
summer of a deck. The summer inputs sit at the CTLE output common mode of
the corner behind 800 ohm a side (the CTLE load), and that common mode
comes from an operating point of ``bias``, ``rx_term`` (cal_en set),
``ctle`` and a loaded summer. The summer output saturates near 170 mV at
tt, below the code +127 threshold, so the differential level is added by a
series source in each summer output. The slicers then see the summer's
impedance and output common mode at every level. Only the measured slicer
is clocked, and the other StrongARM of its path keeps its clock low. Each
slicer has its own inverter pair (3 and 10 fins) from one 6 GHz source, so
the clock edge is the same in every deck.

Every threshold is searched once, by a successive approximation inside
one transient. After each decision the level moves against it by a step
that shrinks by 0.55 from one edge to the next, over 10 steps from a
window of 40 mV (code 0), 80 mV (codes +40 and -40) or 150 mV (code +127)
either side of a first guess, which leaves 0.1 to 0.4 mV. A step ratio
above one half lets a wrong early decision be undone. The threshold is the
middle between the highest level decided 0 and the lowest decided 1 over
every trial but the first, read at the StrongARM input 2 ps before each
clock edge. Where the threshold follows the decision history the two cross,
and the bracket is then the band between them. search_bracket_mv is the widest of those brackets. dac_step_trim_mv
is the slope from code -40 to +40 and dac_step_level_mv the slope from +40
to +127. dac_step_mv, which the row judges, is the one of the two that lies
farther from 2.94 mV, the geometric middle of the row's 2.4 to 3.6 mV.
mismatch_shift_mv is the change of the code 0 threshold when dvtp of Ninp
is +12 mV. With ``--near-zero`` (``make slicer``) the bench also searches
codes 1, 2, 4 and 8 of both signs and prints dac_dnl_steps and
dac_near_error_steps as described in the previous form below.

The code changes (-40 to +40, +40 to -40, 0 to +127 and +127 to 0) start
from the operating point at full supply and happen at 0.2 ns within 20 ps.
Power-up is a separate deck whose supply ramps from 0 V in 100 ps, with
two slicers at code +127. Each target code has one level above and one
below its threshold, half a step (1 mV for power-up) beyond half the
search bracket. A slicer has settled at the first clock edge after which
every decision is the expected one, and at least the last three decisions
of the run must be, so a repeating pattern never counts as settled. A
slicer that does not settle is given the length of its run (2.6 ns for
power-up, 1.8 ns for code changes), and the bench names it in a comment
line. Each run is long enough to show three decisions after the limit.

kick_mv is the largest differential disturbance of the data slicer's input
at the data clock edges, taken against a copy of the path whose auxiliary
clock is held low. The data slicer sits at code 0 and the auxiliary slicer
at code +20, clocked 8 ps ahead of the data slicer. The level alternates by
10 mV for four cycles and by 150 mV for two, so the auxiliary slicer
decides both ways. clk_to_q_ps is the worse of the rising and falling q
delays of the data latch of the copy, from the clock at 50% to q at 50%.
The bench needs the cells bias, rx_term, ctle, summer, strongarm and
sr_latch.

The figures of the trim pair of section 1.1 are listed below, each from
one run of ``python3 -m benches.slicer --corner C`` (schematic) on the
tree of this cell with the summer of summer notes section 1. The bench now
always searches codes 1, 2, 4 and 8 of both signs and codes 7, 15 and 16.
dac_dnl_steps is the worst difference from one step between neighbouring
codes from -8 to +8, built from the single-bit shifts, and the measured
gaps from code 7 to 8 and from 15 to 16, and the row slicer_dac_near_zero
holds it to 0.5.

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_hot   ss_cold  ff_cold
=====================================  =======  =======  =======  =======
ctle_cm_v (summer inputs)              0.494    0.465    0.470    0.520
summer_cm_v                            0.585    0.535    0.540    0.636
dac_step_trim_mv (-40 to +40)          2.92     3.17     2.90     2.62
dac_step_level_mv (+40 to +127)        2.80     2.86     2.70     2.61
dac_step_mv (row)                      2.80     3.17     2.70     2.61
full_scale_mv (code +127)              360.4    375.8    351.2    332.0
offset_mv (code 0)                     -0.10    -0.17    -0.09    -0.07
dac_dnl_steps                          0.17     0.19     0.08     0.15
dac_gap_7_8_steps                      1.12     1.06     1.03     0.98
dac_gap_15_16_steps                    0.95     1.01     0.99     1.01
search_bracket_mv                      0.31     0.16     0.29     0.31
mismatch_ratio                         -0.970   -0.971   -0.989   -0.990
code_settle_ns                         0.69     0.69     0.69     0.52
powerup_settle_ns                      2.63     2.63     2.63     2.62
kick_mv (auxiliary +20, 8 ps ahead)    0.43     0.54     0.97     0.94
clk_to_q_ps (10 mV)                    28.9     42.9     37.6     20.4
slicer_cpu_s                           660      687      705      718
=====================================  =======  =======  =======  =======

The step holds within a factor of 1.21 over the corners (2.61 to
3.17 mV), where the cell before spanned 2.86. The level step lies up to
10% below the trim step at ss_hot, because the legs' common mode, vdd less
half the full scale, sits 60 to 75 mV below the summer's output common
mode, where the trim pair's gm is lower. Every code change settles within
0.69 ns. Power-up does not settle at any corner in these runs: code +127
follows vbn, which was still above its final value at the end of the run
with the bias cell before (section 3.15). With the bias cell of the bias
notes, whose vbn lies within 0.05% of its final value from 1.12 ns at
every corner, the same bench gave power-up in 1.29 ns at tt and 1.63 ns at
ss_cold, code changes in 0.69 and 0.86 ns, and steps of 2.92 and 2.82 mV
(tt) and 2.91 and 2.70 mV (ss_cold), with the summer of summer notes
section 1 (``python3 -m benches.slicer --corner C`` on the tree of commit
9880e30). The clock-to-q delay is within 1.2 ps of the cell before at every
corner. The CPU times come from a machine shared with about ten other
ngspice runs.

The figures of the cell of section 3.14, attempt A13, are listed below,
each from one run of ``python3 -m benches.slicer --corner C`` on the tree of commit 1a94e1f with this cell in place.

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_hot   ss_cold  ff_cold
=====================================  =======  =======  =======  =======
ctle_cm_v (summer inputs)              0.494    0.465    0.470    0.520
summer_cm_v                            0.516    0.453    0.459    0.580
dac_step_trim_mv (-40 to +40)          3.36     4.77     3.91     2.18
dac_step_level_mv (+40 to +127)        2.46     3.21     2.67     1.67
dac_step_mv (row)                      2.46     4.77     3.91     1.67
threshold_p40_mv                       137.5    192.9    156.6    92.3
threshold_n40_mv                       -131.4   -188.8   -155.9   -82.1
full_scale_mv (code +127)              351.2    472.5    389.1    237.6
offset_mv (code 0)                     -0.50    -0.15    -0.30    0.02
search_bracket_mv                      1.65     4.24     0.12     0.17
mismatch_shift_mv (dvtp +12 mV)        -11.98   -12.08   -12.10   -12.02
mismatch_ratio                         -0.998   -1.007   -1.009   -1.002
code_settle_ns                         0.53     0.53     0.53     0.36
powerup_settle_ns                      2.63     2.63     2.63     2.62
kick_mv (auxiliary +20, 8 ps ahead)    1.31     0.78     2.00     2.67
clk_to_q_ps (10 mV)                    29.5     41.8     36.9     21.6
slicer_cpu_s                           134      139      149      157
=====================================  =======  =======  =======  =======

Every code change settles within 0.53 ns at every corner, where the cell
before took 1.69 and 1.53 ns at tt and ss_hot. In every power-up run one of
the two code +127 slicers did not end on its expected decision, and at
ss_cold the slicer below the threshold decided 1 on every edge. At tt this
follows the bias cell's vbn after the ramp (section 3.11). Only tt meets
slicer_dac_step, with a level step 0.06 mV above its lower limit. The trim
step spans a factor of 2.19 over the corners and the level step a factor of
1.92 (section 3.12). The widest bracket at tt and ss_hot is that of code
+127. The clock-to-q delay is 2.3 ps longer at tt and 3.2 ps longer at
ss_hot than with the cell before, likely because each integration node
carries 64 code switch fins and a 6-fin reset. Taking the level step down
from code 127, code 117 lies at 327 mV at tt, 440 mV at ss_hot, 362 mV at
ss_cold and 221 mV at ff_cold, 1 mV above the 220 mV of section 2.1 at
ff_cold. The lane and offset figures of this cell are in section 3.14.

The figures of the cell before section 3.14 behind the summer are listed
below, each from one run of the tree of commit fefd505.

=====================================  =======  =======
Figure                                 tt       ss_hot
=====================================  =======  =======
ctle_cm_v (summer inputs)              0.494    0.465
summer_cm_v                            0.516    0.453
dac_step_trim_mv (-40 to +40)          3.29     4.21
dac_step_level_mv (+40 to +127)        2.57     2.95
dac_step_mv (row)                      2.57     4.21
threshold_p40_mv                       127.0    163.4
threshold_n40_mv                       -136.3   -173.1
full_scale_mv (code +127)              350.2    420.2
offset_mv (code 0)                     -0.47    -0.67
search_bracket_mv                      0.29     5.04
mismatch_shift_mv (dvtp +12 mV)        -12.03   -11.93
mismatch_ratio                         -1.003   -0.994
code_settle_ns                         1.69     1.53
powerup_settle_ns                      2.62     2.63
kick_mv (auxiliary +20, 8 ps ahead)    2.85     1.54
clk_to_q_ps (10 mV)                    27.2     38.6
slicer_cpu_s                           146      124
=====================================  =======  =======

At tt the step from -40 to +40 reads 3.29 mV, 3% above the 3.20 mV that
the 200 ohm source at 0.5 V gave, and the step from +40 to +127 reads
2.57 mV. At ss_hot, where the summer output sits at 0.453 V, the trim step
is 4.21 mV, above the 3.6 mV of slicer_dac_step (section 3.12). The
mismatch ratio is -1.00 and -0.99, as before. The code changes between
-40 and +40 and from +127 to 0 settled within 0.36 ns at both corners. The
change from 0 to +127 did not settle. At tt the slicer below the code +127
threshold decided 1 again on the last edge (1000000001), and at ss_hot the
slicer above it alternated 10 for the whole run. There the code +127
bracket is 5.0 mV wide, because that threshold follows the decision
history (section 3.5). At both corners the power-up slicer above the code
+127 threshold decided 0 from the third or fifth edge to the end of the
run (section 3.11), so both settling figures are run lengths and both rows
fail. The auxiliary slicer's kick at this code and phase is 2.85 mV at tt
and 1.54 mV at ss_hot. The kickback bench judges it over every
interpolator code. ss_cold and ff_cold were not run with this bench.

The figures below come from the previous form of the bench, which drove
each ``strongarm`` from 200 ohm a side at a common mode of 0.5 V, with
every input net at 1 fF and 0.5 fF on each output for the latch inputs. It
found each threshold by bisection, with 10 halvings of a 240 mV window
(0.23 mV), once after three cycles of a known decision 0 and once after
three cycles of decision 1, with the input 150 mV to one side. The
threshold was the mean of the two searches and the hysteresis their
largest difference. Its settling measure took any final pattern that
repeated within four decisions as settled (section 3.11), and its clock
inverters grew with the number of slicers in a deck. With ``--near-zero``
it searched codes 1, 2, 4 and 8 of both signs and built every code from -8
to +8 from the shifts of its bits. dac_dnl_steps is the largest difference
between neighbouring codes over that range, less one step, in steps of
dac_step_mv, and dac_near_error_steps the largest distance of a single-bit
code from code 0 plus the code times dac_step_mv, in steps.

The cell of section 3.10 (one sign switch a unit) gave the figures
below in the sign-off run of commit cbb2127, without ``--near-zero``.

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_hot   ss_cold  ff_cold
=====================================  =======  =======  =======  =======
dac_step_mv (-40 to +40)               3.20     3.21     2.69     3.07
dac_step_level_mv (+40 to +127)        2.49     2.26     2.14     2.33
full_scale_mv (code +127)              341.6    322.2    290.7    323.2
hysteresis_mv                          1.64     10.08    1.88     0.47
mismatch_ratio                         -1.016   -0.996   -1.006   -0.996
code_settle_ns                         0.20     0.21     0.20     0.20
powerup_settle_ns                      0.64     0.64     0.80     0.97
clk_to_q_ps (10 mV)                    27.1     35.9     31.3     20.9
slicer_cpu_s                           312      318      289      332
=====================================  =======  =======  =======  =======

The step from -40 to +40 spans a factor of 1.19 over the corners. The
hysteresis at ss_hot is that of code +127 (317.1 mV after a 0, 327.2 mV
after a 1, section 3.11). The single-bit codes of this cell were measured
on summer-driven paths, not with ``--near-zero`` (section 3.10).

The cell of the previous form (one source node a bank) gave the figures
below with ``--near-zero`` at tt, ss_hot and ss_cold.

=====================================  ==============  ==============  ==============
Figure                                 tt              ss_hot          ss_cold
=====================================  ==============  ==============  ==============
dac_step_mv (-40 to +40)               3.20            3.00            2.69
dac_step_level_mv (+40 to +127)        1.88            1.96            1.63
threshold_p40_mv                       125.7           118.0           105.4
threshold_n40_mv                       -130.4          -122.0          -109.8
full_scale_mv (code +127)              288.8           288.2           247.0
offset_mv (code 0)                     0.12            0.00            0.00
threshold_p1_mv, threshold_n1_mv       0.07, -0.30     4.41, -4.52     -0.16, -0.07
threshold_p2_mv, threshold_n2_mv       0.14, -0.38     4.12, -4.36     -0.68, 0.45
threshold_p4_mv, threshold_n4_mv       7.08, -7.31     4.97, -5.32     4.50, -4.97
threshold_p8_mv, threshold_n8_mv       26.70, -27.52   18.49, -19.20   20.84, -21.77
dac_dnl_steps (-8 to +8)               5.14            2.19            5.38
dac_near_error_steps                   1.99            2.34            2.33
hysteresis_mv                          1.41            6.33            1.64
mismatch_shift_mv (dvtp +12 mV)        -12.19          -11.95          -12.07
mismatch_ratio                         -1.016          -0.996          -1.006
code_settle_ns                         0.20            0.38            0.20
powerup_settle_ns                      0.64            0.81            0.80
clk_to_q_ps (10 mV)                    26.4            35.0            30.6
slicer_cpu_s                           679             680             702
=====================================  ==============  ==============  ==============

The tt figures of codes 0, -40, +40 and +127 repeat those of the previous
form of the bench to within 0.1 mV. Near code 0 the cell is not monotonic.
At tt codes -2 to +2 stay within 0.5 mV of code 0 and code 4 gives about
half of its share, which the threshold search of section 3.10 found as
well. At ss_hot codes 1, 2 and 4 all lie between 4.1 and 5.0 mV, so bit 0
alone gives more than bits 1 and 2, and code 4 lies 2.3 steps below its
place on the line. At ss_cold codes 1 and 2 move the threshold the wrong
way. The DNL built from the bit weights is 5.1 steps at tt, 2.2 steps at
ss_hot and 5.4 steps at ss_cold. The trim needs a DNL within 0.5 steps
over codes -8 to +8. Every code change has settled by the third clock edge
at ss_hot (0.38 ns), where the previous form gave 0.21 ns. ff_cold was not
run in this form.

The figures of that cell at all four corners come from the previous form
of the bench, which searched codes 0, +40, -40 and +127 only and drove the
clock of its search deck from a 3-fin first inverter. They are listed
below.

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_hot   ss_cold  ff_cold
=====================================  =======  =======  =======  =======
dac_step_mv (-40 to +40)               3.20     3.01     2.69     3.21
dac_step_level_mv (+40 to +127)        1.88     1.96     1.63     1.64
threshold_p40_mv                       125.7    118.3    105.4    125.7
threshold_n40_mv                       -130.5   -122.3   -110.1   -130.7
full_scale_mv (code +127)              288.8    288.6    247.0    267.9
offset_mv (code 0)                     0.12     0.00     0.00     -0.12
hysteresis_mv                          1.41     6.09     1.64     0.70
mismatch_shift_mv (dvtp +12 mV)        -12.19   -11.95   -12.07   -11.95
mismatch_ratio                         -1.016   -0.996   -1.006   -0.996
code_settle_ns                         0.20     0.21     0.20     0.20
powerup_settle_ns                      0.64     0.81     0.80     1.80
clk_to_q_ps (10 mV)                    26.4     35.0     30.6     20.4
slicer_cpu_s                           265      192      210      259
=====================================  =======  =======  =======  =======

The step from -40 to +40 spans a factor of 1.19 over the corners, and the
step from +40 to +127 a factor of 1.20. Every code change has settled by
the second clock edge after it (0.2 ns). The first edge, 10 ps after the
code inputs finish moving, still decides on part of the old threshold. The
bias itself settles within 1 ns of the supply ramp at ss_cold (vbd within
0.1 mV by 1.0 ns in a separate transient), and the power-up figure at
ff_cold comes from the decision memory at code +127 and not from the bias.
There the slicer held below its threshold changed the pattern of its
decisions until 1.8 ns.

A positive dvtp lowers the threshold by its own size, so delvtrand raises
the drive of Ninp in this model. The code -40 threshold is 4.0 to 5.0 mV
larger in size than the code +40 threshold at every corner (3% to 4%), an
offset of about -2.4 mV at those codes that the trim absorbs. The
hysteresis is largest at code +127 (6.1 mV at ss_hot), and at codes 0, +40
and -40 it stays at or below 0.7 mV.

The auxiliary level must reach 220 mV (the largest main cursor of 150 mV
plus four sigma of offset) at code 117 or below. Taking the level step down
from code 127, code 117 lies at 270 mV at tt, 269 mV at ss_hot, 231 mV at
ss_cold and 252 mV at ff_cold. ss_cold keeps 11 mV of margin.

2.2 Timing, kickback and power
------------------------------

``benches/tb_slicer.sp`` was run at tt and ss_hot with this DAC (``make
deck-slicer``), and at ss_hot from a copy of the netlist of the previous
DAC. The deck and its methods are unchanged. The tt figures of the previous
DAC are those of its own run of the same deck, which the ss_hot rerun
matched to the last digit given. The other corners were not rerun. The
figures are listed below.

=====================================  ========  ========  ========  ========
Figure                                 tt        tt        ss_hot    ss_hot
                                       previous  this DAC  previous  this DAC
=====================================  ========  ========  ========  ========
clk_to_q_ps                            27.1      26.7      35.6      35.1
strongarm_decision_ps                  16.4      16.1      21.6      21.2
latch_ps                               10.7      10.6      14.1      13.9
clk_to_qd_ps                           55.8      55.5      77.8      77.3
clk_to_both_cm045_ps                   28.9      28.8      37.8      37.5
clk_to_both_cm055_ps                   26.0      25.5      34.4      33.7
kickback_mv                            1.01      1.13      0.86      0.71
kickback_10mv_mv                       0.17      0.20      0.08      0.07
slicer_power_uw                        58.1      93.9      54.0      72.5
slicer_power_code127_uw                45.4      90.8      40.9      66.9
clk_load_ff                            2.21      2.22      1.90      1.93
latch_glitch_mv                        107       103       129       128
=====================================  ========  ========  ========  ========

The StrongARM decides within 21.2 ps at ss_hot, inside the 30 ps that the
tap-1 loop allows, and every delay is slightly shorter than before. The
kickback at tt rose from 1.01 to 1.13 mV with 150 mV at the input, which
the wider code switches on the integration nodes likely explain, and it fell
at ss_hot. The power rises by 36 uW a slicer at tt and 18 uW at ss_hot,
mostly the static current of the unit bias, which adds about 0.14 mW to the
four slicers of a lane at tt, within the 1.6 mW of the slicer group.

The cell of section 1.1 (section 3.14) was run through the same deck at tt
and ss_hot (``make deck-slicer``, schematic, tree of commit 1a94e1f with
this cell in place, about 11 CPU s each). Its figures are listed below
against the DAC of the table above.

=====================================  ========  ========  ========  ========
Figure                                 tt        tt        ss_hot    ss_hot
                                       before    this      before    this
                                                 cell                cell
=====================================  ========  ========  ========  ========
clk_to_q_ps                            26.7      29.5      35.1      38.4
strongarm_decision_ps                  16.1      19.5      21.2      25.3
latch_ps                               10.6      10.0      13.9      13.2
clk_to_qd_ps                           55.5      58.3      77.3      80.6
clk_to_both_cm045_ps                   28.8      32.1      37.5      41.5
clk_to_both_cm055_ps                   25.5      28.0      33.7      36.8
kickback_mv                            1.13      0.97      0.71      0.65
kickback_10mv_mv                       0.20      0.48      0.07      0.28
slicer_power_uw                        93.9      107.2     72.5      82.5
slicer_power_code127_uw                90.8      116.3     66.9      85.0
clk_load_ff                            2.22      3.05      1.93      2.66
latch_glitch_mv                        103       73        128       107
=====================================  ========  ========  ========  ========

The StrongARM decides within 25.3 ps at ss_hot, still inside the 30 ps of
the tap-1 loop, but 4.1 ps later than before. The clock load rose by 37%,
from the 6-fin integration node resets and the 14 reset devices on clk,
and the power by 13 uW a slicer at tt. The kickback with 10 mV at the
input rose to 0.48 mV at tt, still far below the 5 mV of slicer_kick.

2.3 Threshold against code deck
-------------------------------

``benches/tb_slicer_dac.sp`` now holds the known decision for three cycles
before each trial, where it held it for one, because section 2.1 found one
cycle too short for vbd at the high codes. It was rerun at tt only
(``make deck-slicer_dac CORNER=tt``), and the figures are listed below.

=====================================  =======
Figure                                 tt
=====================================  =======
offset_mv                              0.00
hysteresis_mv                          1.56
dac_step_mv (fit over eight codes)     2.53
dac_step_32_mv                         3.41
dac_lsb_mv                             0.27
dac_inl_mv                             29.9
dac_inl_lsb                            11.8
threshold_p1_mv                        0.27
threshold_p8_mv                        27.0
threshold_p32_mv, threshold_n32_mv     106.1, -112.4
threshold_p64_mv                       178.8
threshold_p127_mv, threshold_n127_mv   295.0, -323.0
search_unresolved (of 192 trials)      0
=====================================  =======

Codes 32 and 127 agree with section 2.1 within 7 mV. Code 1 moves the
threshold by only 0.27 mV, while codes 8 and 32 give 3.4 mV a code
(section 3.7).

The offset with mismatch is left to the offset bench.

3. Design failures
==================

3.1 DAC bias slew-limited and parked
------------------------------------

The previous DAC had one bias node for each bank, each a one-fin diode fed
with 7.5 uA and held by about 230 fF, and the idle bank's diode was pulled
to vss. After power-up and after every sign change, the bias of the newly
selected bank charged from zero and reached 99% in about 24 ns at ss_hot and
ss_cold. The lane bench's slicer characterisation settled for 8 ns, so its
coarse and fine ramps disagreed at the slow corners and the bench stopped
("slicer at code 40 never changed its decision over the ramp").

Fixed. Both banks share vbd, which is never parked, and the sign acts on
the bank sources (section 1.1). A code or sign change moves only switches.
vbd comes from its own diode and settles within 1 ns of the supply ramp, so
the slicer deck of the blocks bench now waits 2 ns before its ramps. With
that deck, ``python3 -m benches.lane --corner ss_hot --blocks-only`` gets
through the slicer characterisation and takes a step of 2.79 mV and an
offset of -0.86 mV at the summer output common mode.

3.2 DAC step moved with the corner
----------------------------------

The previous DAC took a fixed current from vbn, while the input pair gm
moves with the corner, so its step ran from 1.89 mV at ff_cold to 4.18 mV at
ss_hot (``tb_slicer_dac.sp``), a factor of 2.2. An operating-point sweep
compared the unit current of candidate references with the gm of a 4-fin
nmos_slvt at 0.5 V. Over the four corners the ratio moved by a factor of
1.9 for a fixed current, 1.5 for an nmos_slvt from vdd stacked on a diode,
and 1.25 for a pmos_slvt with its gate at vss feeding an nmos_slvt diode.

Fixed with the PMOS reference. The step from -40 to +40 spans a factor of
1.19 over the corners (section 2.1).

3.3 Shared sign-steering node
-----------------------------

A first form of the new DAC had a single bank whose code switches met at one
node, with two sign switches from that node to xp and xn. The node charged
only to vdd less a threshold during reset, so the unit current first had to
pull it down before any current left the integration node, and once the
integration node fell the node's capacitance joined it. Code 0 had an
offset of -57 mV at tt. With a dummy node balancing that capacitance on the
other side, codes +1 and +40 still moved the threshold the wrong way (-6 mV
and -11 mV).

Fixed by giving each side its own bank, both switched by the code bits, with
the sign applied where the bank sources meet the tail.

3.4 Series switches compressed the DAC
--------------------------------------

With code switches of 1, 1, 1, 1, 2, 3 and 6 fins and 8-fin sign switches,
code +127 gave about 253 mV at tt against 115 mV at code +40, so the step
above code 40 was about half of the step below it. The switch drop grows
with the code.

Partly fixed. Switches of 1, 1, 1, 2, 4, 6 and 12 fins and 16-fin sign
switches, with the diode widened from 3 to 6 fins to bring the step back to
about 3 mV, raised code +127 to 289 mV at tt. The step from +40 to +127 is
still about 60% of the step from -40 to +40 at every corner, probably
because the tail voltage rises with the DAC current. One step for every
code misplaces the auxiliary levels, by about 117 mV at code 127 at tt.

Open. The lane takes one step, from codes -40 and +40. The auxiliary step
should come from the level codes (+40 to +127, or a fit over them) and the
data step from the trim codes.

3.5 Kick on the unit bias
-------------------------

Without Cbias the unit sources swing with the tail in every cycle and pulled
vbd by about 0.27 V through the gate capacitance of the 254 unit fins. The
recovery depended on the last decision, and the threshold at code 40 moved
by about 7 mV with the previous decision at tt.

Fixed with the 50 fF Cbias, which cut that hysteresis to 0.5 mV at code 40
and keeps the bias settling within 1 ns. At code +127 the threshold still
depends on the decisions of the last cycles, by 6.1 mV at ss_hot and up to
1.6 mV at the other corners, and an input held near it can give an
irregular pattern of decisions for a few cycles. A search that starts from the operating point
with one cycle of known decision read thresholds about 1 mV away from those
of a running slicer, so the previous form of the slicer bench repeated the known decision for
three cycles.

Open at code +127 at ss_hot.

3.6 Weak sign select drive
--------------------------

With a one-fin inverter on the xn sign switch, the tail swing coupled into
its gate and weakened the xn bank, so code +40 gave about 5% less threshold
than code -40. A 4-fin PMOS in the inverter cut the difference to the 3% to 4% of
section 2.1.

3.7 Weak low bits
-----------------

Code 1 gives 0.27 mV at tt against about 3.4 mV a code at codes 8 and 32
(section 2.3). The node between a one-fin unit and its one-fin switch
charges to vdd less a threshold during reset, and the unit current must pull
it down before current leaves the integration node, so the small bits lose
most of their charge within the decision time. The larger bits carry more
current for the same kind of node. The trim steps near code 0 are therefore
finer than one step and not uniform, and the INL over the eight codes of the
deck is 11.8 steps at tt.

Open. Section 3.10 gives the thresholds of codes 1, 2, 4 and 8.

3.8 Glitch on the held latch output
-----------------------------------

When a decision repeats, the losing StrongARM output droops (to 0.38 V at
ss_hot) before it is reset, and the held-low latch output (qb after a
repeated 1, q after a repeated 0) rises by 129 mV at ss_hot and by 57 to
107 mV at the other corners (128 mV at ss_hot and 103 mV at tt with this
DAC). The droop likely turns on part of the 6-fin
PMOS on the set input of the NAND that holds that output low. q and qb drive
the far tap-1 pair, so the glitch reaches the other path's summer.

Open. Its effect on the tap-1 current has not been measured.

3.9 No operating point at ss_cold for code -127
-----------------------------------------------

At ss_cold the first run of ``tb_slicer_dac.sp`` found no operating point in
ten trials at the end of the run, at code -127, where one input lies above
the supply ("trouble with node iref"). The deck now puts 10 Gohm from every
node to ground, as the lane bench does. With the previous DAC this moved
every threshold at tt, ss_hot and ff_cold by less than 0.7 mV. The slicer
bench carries the same 10 Gohm.

3.10 DAC not monotonic near code 0
----------------------------------

The sign switch of the idle bank is off, so the source node of that bank
(srcp at code 0 and above, srcn below) floats, while its code switches
follow the magnitude bits and tie its units to the idle integration node.
In every evaluation the idle node falls and the units move charge between
it and the floating node, by an amount that depends on the code and on the
history of that node. In a transient at code +8 at tt the floating srcp
fell to 0.05 V in every evaluation and came back to about 0.2 V during
reset. From about 0.2 V the idle units can draw current from the idle side
during the integration, which cancels the small bits. The offset bench
found code +1 moving the threshold the wrong way, by -3.9 mV at tt, +2 by
+0.1 mV and +4 by +6.2 mV.

Three repairs were tried on copies of the netlist. Each was checked with the
threshold search of the slicer bench over codes 0, 1, 2, 4, 8 and 40 of
both signs, with 9 halvings of a 120 mV window (0.23 mV), at tt only. The
step is the slope from code -40 to +40. The cell as drawn and the first two
repairs are listed below, as thresholds in mV with the distance from code 0
plus the code times the step in brackets, in steps.

==========  =================  =================  =================
Code        as drawn           sources held       held, bits 0 to 2
                                                  swapped
==========  =================  =================  =================
-8          -27.52 (-0.63)     -40.76 (-3.53)     -41.58 (-3.47)
-4          -7.31 (+1.68)      -20.55 (-1.83)     -13.52 (+0.27)
-2          -0.38 (+1.85)      -11.86 (-1.38)     -8.70 (-0.40)
-1          -0.31 (+0.87)      -6.40 (-0.84)      -5.23 (-0.44)
0           0.12               0.12               0.00
+1          0.07 (-1.01)       6.16 (+0.71)       5.23 (+0.44)
+2          0.14 (-1.99)       11.51 (+1.21)      8.46 (+0.33)
+4          7.08 (-1.83)       19.85 (+1.57)      13.05 (-0.40)
+8          26.70 (+0.30)      39.59 (+3.13)      40.29 (+3.11)
step (mV)   3.20               3.55               3.63
==========  =================  =================  =================

As drawn, codes -2 to +2 stay within 0.5 mV of code 0, so bits 0 and 1
have no effect at all and bit 2 about half of its share. Codes +40 and -40
agree with section 2.1 to 0.01 mV.

Holding the source of the idle bank at vdd through a 1-fin pmos_slvt per
side (gate dac[7] for srcp, signb for srcn) leaves no node floating and
makes the DAC monotonic, with code +1 at +6.2 mV. The step near code 0 is
then about 5 mV a code, against 3.55 mV from -40 to +40, so code +8 lies
3.1 steps above its place on that line and the step itself grew by 11%. The
held bank still conducts once the idle integration node falls below vbd
less a threshold, late in the evaluation, and pushes current into that node
through every unit that the code switches connect. That current grows with
the code until the 1-fin holder limits it, which likely adds to the step at
small codes. Swapping unit and switch in bits 0 to 2 (unit drain on the
integration node, code switch to the bank source) in addition weakened
those bits to about 3.3 mV a code and left the same error at code +8,
where bit 3 alone acts.

Cutting each bank from its integration node instead, with a 16-fin sign
switch per side between the code switches and xp or xn and both banks on
the tail, put the code 0 threshold beyond -60 mV at tt, the failure of
section 3.3 again, because only the selected side carries its bank node.

A fourth repair put the sign into the path of every unit. Each bit had,
per side, a code switch on the integration node (gate dac[k]), a sign switch
of the same width behind it (gate dac[7] on the xp side, signb on the xn
side), and the unit, whose source went straight to the tail. Nselp and
Nseln were removed. At code 0 both integration nodes then see only off code
switches, and an idle unit is never connected to its integration node. A
fifth repair kept the cell of section 1.1 with both bank sources on the
tail, and gave each bank its own gate node instead. A 4-fin nmos_slvt passes
vbd to the gates of the selected bank (gate dac[7] for xp, signb for xn),
and a 1-fin nmos_slvt holds the gates of the idle bank at vss. Both
integration nodes then carry the same switches and unit drains at every
code.

Both were run through the slicer bench of section 2.1 on a copy of the
netlist (``python3 -m benches.slicer --corner C``, schematic) at tt and
ss_hot, in a version whose search deck still drove its clock from a 3-fin
first inverter. With 28 slicers that put the edges 13 to 20 ps later and
made them slower than in the settling deck. The cell as drawn gave the
thresholds near code 0 of the earlier search in that version, within
0.4 mV, but its code +127 threshold was 5 mV lower at tt and its settling
deck failed at ss_hot. The thresholds of both repairs near code 0 are
listed below in mV, with the distance from code 0 plus the code times the
step in brackets, in steps.

===========  ===============  ===============  ===============  ===============
Code         sign in path     sign in path     gate select      gate select
             tt               ss_hot           tt               ss_hot
===========  ===============  ===============  ===============  ===============
-8           -26.93 (-1.83)   -29.51 (-2.31)   -20.60 (-2.61)   -25.64 (-2.90)
-4           -11.88 (-0.36)   -14.11 (-0.93)   -10.24 (-1.30)   -13.17 (-1.63)
-2           -4.95 (+0.16)    -6.70 (-0.34)    -5.65 (-0.95)    -7.41 (-1.18)
-1           -0.54 (+0.76)    -2.30 (+0.20)    -3.12 (-0.66)    -4.05 (-0.77)
0            0.12             0.00             0.12             0.12
+1           0.77 (-0.76)     2.30 (-0.20)     3.12 (+0.54)     4.05 (+0.67)
+2           4.95 (-0.25)     6.82 (+0.38)     5.65 (+0.83)     7.41 (+1.09)
+4           11.88 (+0.28)    14.11 (+0.93)    10.24 (+1.18)    13.17 (+1.53)
+8           27.16 (+1.83)    29.62 (+2.35)    20.60 (+2.49)    25.64 (+2.80)
step (mV)    2.75             2.86             1.95             2.36
DNL (steps)  2.56             1.24             0.66             0.77
===========  ===============  ===============  ===============  ===============

With the sign in every path the DAC is monotonic, but bit 0 gives only
0.65 mV at tt, and bits 1 and 2 lose about 2 mV each from their share. At a
code the active integration node carries the node between the switches, the
unit drain node and the unit, and the idle one only the node between the
switches, so each bit that is on adds capacitance on the active side alone.
That capacitance is mostly the fixed wire load of its two nodes, so every
bit likely loses about the same amount, which removes most of bit 0 and
gives a DNL of 2.6 steps from code 7 to code 8 at tt. The second series
switch also narrows bits 5 and 6, whose 32 and 64 units sit behind 6 and
12 fins twice, so the step from -40 to +40 fell to 2.75 mV while code 8
gives 3.4 mV a code. At ss_hot the code, power-up and mismatch figures were met
(0.21 ns, 0.81 ns, -0.996). At tt the settling deck failed, which the late
clock of the search deck may explain.

With the gate select every bit acts and the DAC is monotonic, but the step
falls with the code, from 3.0 mV at code 1 to 2.6 mV a code at code 8 and
1.95 mV a code from -40 to +40 at tt. Code +127 gives 178 mV at tt, below
the 220 mV that the auxiliary level needs. The drains of the units that are
on likely pull the gate node down through their gate to drain capacitance as
the integration node falls, and the 4-fin pass switch cannot hold that node
within the decision time, so the dip grows with the number of units on.
With 16-fin pass switches the step rose at every code instead, and after
six of the ten halvings (within 4 mV) code +8 lay 2.5 to 4.5 steps above
the line from -40 to +40 at tt. That run was stopped there. The settling
deck of the 4-fin form failed at both corners, with the slicers at codes
-40, +40 and +127 never taking the decisions that the search thresholds
predict.

The cause that the first five attempts shared was the common source node
of each bank. In the cell of section 1.1 before this repair, every unit of
the idle bank had its source on one node, so a single code switch that was
on tied the idle integration node to the sources of all 64 fins' worth of
units. The charge that node took in every cycle did not depend on the code,
which gave a fixed shift against the sign at every code other than 0 (about
-6 mV at ss_hot for every positive code, at the summer output).

Fixed in the sixth attempt. Each unit now has its own source node and its
own sign switch to the tail (a quarter of its fins, at least one), and
Nselp and Nseln are gone, so the cell has 57 devices. Both integration
nodes still carry the same code switches and units at every code. An idle
unit whose code switch is on charges only its own source node, to about one
threshold below vbd, while the clock is low, and then carries no current.
The shifts of the single-bit codes at the summer output, read from latched
decisions on staircases of 1.5 mV on nominal paths of summer and slicers,
are listed below in mV.

==========  ===========  ===========  ===========  ===========
Corner      code 1       code 2       code 4       code 8
==========  ===========  ===========  ===========  ===========
tt, +       +4.20        +7.18        +11.65       +27.98
tt, -       -6.25        -10.73       -15.20       -31.60
ss_hot, +   +5.89        +10.38       +16.38       +37.12
ss_hot, -   -9.11        -15.10       -21.06       -43.21
==========  ===========  ===========  ===========  ===========

The tt rows come from the offset bench (``python3 -m benches.offset
--corner tt``) and the ss_hot rows from the lane bench's die measurement
(``python3 -m benches.lane --corner ss_hot``), both schematic. Every
single-bit code now moves the threshold the right way and the shifts grow
with the bit, where the cell before gave -4.68, -1.71, +5.71 and +26.46 mV
for codes 1, 2, 4 and 8 at tt. The bits do not hold their shares. Bit 0
gives about 1.2 to 1.6 steps and bit 2 about one step, so a code built from
the bits, such as 3 against 4, is not monotonic. The link model therefore
takes these shifts for the four low bits in place of the code times the
step (model notes, section 1.4), and the logic trims against them. With
that, the offset bench left a worst data residual of 2.52 mV at tt over its
eight seeds, against 8.54 mV before.

Partly fixed in section 3.14, where every bit's sign switch scales with its
units and the code switches scale from bit 1 up. The DAC is monotonic over
every code searched, but the DNL of -8 to +8 is still beyond 0.5 step.

3.11 Memory of two decisions at code 127
----------------------------------------

With a unit source node per unit, the slicer bench's power-up case at tt
(code 127, input 1 mV below the band of the threshold after a 0 and after
a 1) decided 001 over and over to the end of the run, instead of 0 on
every edge. The threshold at code 127 moves with the last two decisions,
not only the last one. At ss_hot the same code gave thresholds of 317.1 mV
after a 0 and 327.2 mV after a 1 in the threshold search. The likely cause is the source nodes of
the idle units, which the losing integration node pulls down late in a
decision and which recharge while the clock is low. A 100 fF bias
capacitor in place of 50 fF removed the pattern at tt, but at ss_hot the
last decision of the case above the band then fell to 0, and at ss_cold
the power-up settling grew to 1.64 ns, so the cell keeps 50 fF.

The settling measure was then changed to take any final pattern that
repeats with a period of one to four decisions as settled, which also
passed a slicer that never settles. It takes a single final value again
(commit fefd505): the run must end on at least three decisions equal to the
expected one, and a slicer that does not is given the length of its run.

In the run of ``make slicer CORNER=tt`` at commit a73b4c8 the search gave
340.59 mV after a 0 and 342.23 mV after a 1 at code +127, and the slicer
held at 338.77 mV decided 1100000100100, so its threshold under a steady
input near it lay more than 1.8 mV below the searched one. To find the
cause, the settling deck of the present bench (commit fefd505, summer-driven,
tt) was run for 6 ns with codes +127 and +40 held and levels 1.5 mV either
side of their searched thresholds. From the operating point at full
supply, all four slicers took the expected decision on all 34 edges. After
a 100 ps supply ramp, both slicers below their thresholds decided 0
throughout, but the slicer above the code +40 threshold decided 0 until
about 2.3 ns, and the slicer above the code +127 threshold decided 0 until
about 3.5 ns and then alternated to the end of the run. From 1 ns on the
level at the StrongARM input held within 0.03 mV, so the bench's input
does not explain the drift. At code +40 vbd stayed within 0.3 mV of its
value from the operating point, while at code +127 it wandered by up to
1 mV after the ramp, which may add to the drift there.

The likely cause is the charge of DAC nodes that float. At code +40 the bit-6
unit source node of the xp bank (sp6), whose code and sign switches are
both off, came up at 0.234 V after the ramp against 0.143 V from the
operating point, and fell by about 3 mV a nanosecond in both runs. At code
+127 the sign switches of the xp bank are off, so its unit source nodes
charge only through the units from xp. There sp6 sat at 0.012 V after the
ramp against 0.026 V from the operating point and was still moving at
5.5 ns. These nodes load the integration nodes through the code switches
and the units, so the threshold follows their charge for several
nanoseconds after power-up, and an input 1 to 1.5 mV beyond the threshold
lies inside that drift. The repeated 001 is this drift with the decision
dependence of code +127 (section 3.5) on top.

The unit sources of the idle bank are now reset to vdd while clk is low,
and the integration node resets have 6 fins (section 3.14). Every code
change then settles within 0.53 ns at every corner (section 2.1), but
power-up still does not. A power-up transient of the installed cell at tt
held code +127 with its input 1.4 mV above the searched threshold. The
idle bank's sources repeated within 0.2 mV from one clock edge to the next
from 0.9 ns on, and the active bank's sources followed the tail. The slicer
decided 0 from 0.7 ns to the end of the run. Over that time vbn of the bias
cell fell from 0.3424 V at 1.2 ns to 0.3384 V at 2.56 ns, and the summer
output common mode rose from 503 to 514 mV, against 516.3 mV at the
operating point. The code +127 threshold moves by more than 0.5 mV for
each mV of summer output common mode (section 3.12), so after the ramp it
follows the bias cell, not the DAC.

Open. slicer_powerup_settle is not met at any corner. A vbn that settles
to well within 1 mV by 2 ns after the ramp, or a DAC step that follows the
summer output common mode far less, would close it.

3.12 DAC step at the summer output common mode
----------------------------------------------

Behind the loaded summer the step follows the summer output common mode,
which is 0.516 V at tt and 0.453 V at ss_hot. The step from -40 to +40 rose
from 3.29 mV at tt to 4.21 mV at ss_hot
(section 2.1), a factor of 1.28 over those two corners, and the
ss_hot step lies above the 3.6 mV of slicer_dac_step. The step from +40 to
+127 is 2.57 and 2.95 mV, so at ss_hot
the trim and level steps differ by a factor of 1.42.

A replica bias that adds a current following the input common mode left
the spread as it was (section 3.14, A9). With the installed cell the trim
step is 3.36, 4.77, 3.91 and 2.18 mV at tt, ss_hot, ss_cold and ff_cold and
the level step 2.46, 3.21, 2.67 and 1.67 mV (section 2.1), so only tt
meets slicer_dac_step.

Open. Holding the summer output common mode over the corners, or a DAC
whose step follows the input common mode less, would close it.

3.13 No operating point for tb_slicer at -40 C
----------------------------------------------

With the present DAC, tb_slicer stopped at both cold crossings of
``make crossed`` (x_ss_cold_rlow and x_ss_cold_highv, commit 1d60d5b): gmin
and source stepping failed, and the transient's own operating point with
them. The deck had no shunt on its nodes, while the lane, the offset decks
and tb_slicer_dac carry 10 Gohm on every node for the operating point at
-40 C. With the same shunt the deck passes at every crossing (commit
7f4260f) and at ss_cold (``make deck-slicer CORNER=ss_cold``).

3.14 Unit scaling and defined DAC nodes
---------------------------------------

In the cell of section 3.10 the code switches had 1, 1, 1, 2, 4, 6 and 12
fins and the sign switches a quarter of the unit fins, at least one. Bit 0
moved the threshold by 1.2 to 1.6 steps, and codes 3 and 4 folded (12.80
and 11.26 mV at tt in the search below). The source nodes of the idle bank
floated, so the change from code 0 to +127 and power-up did not settle
(section 3.11). Each repair below was made on a copy of the netlist and
checked either with the threshold search of the slicer bench alone, over
the codes of the table and in one transient of 10 halvings as in section
2.1, or with the whole bench (``python3 -m benches.slicer --corner C``,
schematic, on the copy). Steps are the slope from -40 to +40 (trim) and
from +40 to +127 (level).

The thresholds of the searches at tt are listed below in mV, with the CPU
time of each search.

==========  ========  ========  ========  ========  ========  ========  ========
Code        As drawn  A1        A2        A4        A11       A12       Installed
==========  ========  ========  ========  ========  ========  ========  ========
0           -0.48     -0.33     -0.35     -0.35     -0.51     -0.51     -0.51
+1          4.57      4.02      1.57      1.98      3.27      3.27      2.59
+2          7.74      10.14     5.07      5.27      7.58      7.24      6.23
+3          12.80     14.05     6.85      7.70      10.69     10.78     9.23
+4          11.26     22.42     11.53     12.09     14.71     17.18     14.76
+8          27.14     45.58     24.16     25.18     32.34     36.18     31.16
+40         126.99    193.64    108.74    111.80    138.24    156.84    137.43
-40         -136.12   -188.78   -104.72   -111.18   -126.53   -149.31   -131.29
+127        350.24    409.73    259.00    291.83    357.30    399.24    350.77
trim (mV)   3.29      4.78      2.67      2.79      3.31      3.83      3.36
level (mV)  2.57      2.48      1.73      2.07      2.52      2.79      2.45
CPU (s)     161       169       126       136       168       159       252
==========  ========  ========  ========  ========  ========  ========  ========

The attempts are listed below in the order in which they were made.

A1. Every device of bit k at 2^k fins (code switch, unit and sign switch),
so that bit k is 2^k copies of one cell, with the 6-fin diode. The DAC is
monotonic at every code searched, but the trim step rose to 4.78 mV while
the level step stayed at 2.48 mV. The DAC current no longer scales at high
codes. In a transient at code +127 the 127 units drew about 380 uA, which
lifted the tail to 0.104 V 5 ps after the edge, against 0.057 V at code +1,
and the units lose current with their source potential.

A2. A1 with a 10-fin diode. The trim step fell to 2.67 mV and the level
step to 1.73 mV, a ratio of 1.54 that no single unit current fits into the
2.4 to 3.6 mV of slicer_dac_step. Bit 0 gave 0.7 of a step.

A3. A1 with the sign switches on a DAC tail of their own, a 16-fin clocked
nmos_slvt, to keep the DAC current off the input pair's tail. Code +1 moved
the threshold by 19 mV and codes +2 to +8 lay beyond the window. The light
tail node falls at once at the edge, so every source of the active bank
drew a burst of current that does not scale with the code. Rejected.

A4. A2 with a reset of the idle unit sources while clk is low (section
1.1). The DAC is monotonic, and bit 0 rose to 0.83 of a step. The level
step rose from 1.73 to 2.07 mV, since the idle units no longer take charge
from their integration node.

A5. A4 with an 8-fin diode, whole bench at tt: trim step 3.59 mV, level
step 2.54 mV, but code +127 did not settle in either deck and alternated
0101 with a steady input 1.5 mV below its threshold from the operating
point. A transient showed xp at 0.59 to 0.61 V at the clock edge, where xn
reached 0.70 V. While clk is low the input device on the high side
recharges the tail and the active sources, which now carry 127 sign switch
fins a bank, from its integration node, and the 3-fin reset could not make
up that charge. How short xp fell depended on the last decision.

A6. Two checks of A5 at tt. With Cbias at 2 pF, and with reset devices of
a quarter of the unit fins behind a 24-fin supply, code +127 still did not
settle, so neither vbd nor the reset strength caused A5's memory.

A7. A5 with 6-fin integration node resets: code_settle_ns 0.525 at tt
(157 CPU s). Power-up still failed, for the cause of section 3.11.

A8. A7 with a 9-fin diode and with a 10-fin diode, whole bench at ss_hot.
The search did not converge at ss_hot. With 9 fins code +127 lay above
0.46 V, and with 10 fins the levels of codes +40, -40 and +127 stopped moving
while the slicer kept one decision. The search deck steps each level 50 to
85 ps after the edge in the direction of the outputs at that time, and near
threshold these decisions resolved 55 to 77 ps after the edge, so a late
decision can step the level the wrong way. The cell as drawn resolves as
late at ss_hot (54 to 75 ps) and still converges, so the heavier
integration nodes are only the likely cause. At ff_cold (9 fins) the trim
step was 2.32 mV and the level step 1.80 mV (201 CPU s).

A9. A replica bias for section 3.12. A 1-fin nmos_slvt on inp and one on
inn, with a 2-fin PMOS mirror, added a current that follows the input
common mode to that of Nbiasp, with a 15-fin diode. The trim step was
4.46 mV at ss_hot and 2.12 mV at ff_cold, a ratio of 2.1, as without the replica
(4.83 and 2.32 mV). Operating points at each corner's summer output common
mode give the ratio of the replica current to the pair gm a spread of 1.51
from ss_hot to ff_cold, near the 1.34 of the PMOS, so the mix cannot
flatten the step. Rejected.

A10. A 2-fin PMOS that precharges the tail while clk is low, on A8 with 9
fins. The code +40 threshold at ss_hot still depended on the last
decision by 4.7 mV, and codes -40 and +127 stayed outside the window.
Rejected.

A11. A7 with sign switches at 2^k fins but code switches as drawn (1 to 12
fins), 4-fin resets. Bits 0 to 3 gave 3.78 to 4.11 mV a code, but code +40
reached only 138.2 mV. Bit 5 behind its 6-fin code switch held about 0.8
of its share, so codes 31 and 32 would likely fold by several steps.

A12. A11 with code switches of one fin per two unit fins, 64 fins on each
integration node against 127 in A1, 6-fin resets and an 8-fin diode.
Every code searched is in order, including 15 and 16 and 31 and 32. The
trim step was 3.83 mV at tt, and code +127 lay at 522.6 mV at ss_hot,
outside the search window of the bench.

A13. A12 with the 9-fin diode, the cell now installed (section 1.1). Its
search at tt above held 19 codes. Codes 7, 15, 16, 31 and 32 gave 23.60,
52.31, 61.47, 105.21 and 114.67 mV, and codes -1, -2, -3, -4 and -8 gave
-3.53, -6.91, -9.83, -14.92 and -29.99 mV, so every code searched is in
order. The bench figures at the four corners are in section 2.1.

The installed cell was also run through the offset bench (``python3 -m
benches.offset --corner tt``), the lane bench (``python3 -m benches.lane
--corner tt``) and the blocks bench at ff_cold (``python3 -m benches.lane
--corner ff_cold --blocks-only``), schematic, on copies of the netlist
equal to the installed one. The figures are listed below against those of
the cell before.

=====================================  ==============  ==============
Figure                                 This cell       Cell before
=====================================  ==============  ==============
offset.residual_offset_mv (tt)         4.54            5.52
offset.aux_level_error_mv (tt)         15.05           15.04
offset.raw_offset_mv (tt)              53.62           54.21
offset.data_dac_step_mv (tt)           3.890           3.652
offset.cpu_s (tt)                      324             264
lane.prbs7_errors (tt)                 0 of 256        0 of 256
lane.eye_height_mv (tt)                138.9           139.4
lane.err_disagreements (tt)            0               0
lane.energy_pj_per_bit (tt)            0.153           0.147
lane.energy_slicers_pj_per_bit (tt)    0.0329          0.0284
blocks.level_rail_margin_codes (tt)    91              90
blocks.level_rail_margin_codes (ff)    79              82
=====================================  ==============  ==============

The worst residual is egret's data slicer at its code +8, +4.54 mV, where
the gap from code 7 to 8 is 2.1 steps. The figures of the cell before come
from offset notes section 2.1 (commit 4cdc14f) and the datasheet (CI run of
commit 224a50e). The slicers' energy rose by 16%, which the 64 code switch
fins on each integration node, the 6-fin resets and the reset devices on
clk likely explain. The lane bench took 661 CPU s at tt (blocks_cpu_s 203,
lane_cpu_s 431) and the blocks bench 305 CPU s at ff_cold, on a machine
shared with other benches. The tt block figures that the logic bench reads
were regenerated with this cell (``make logic-figures``, 293 CPU s).

A14. The cell as drawn with only the reset of the idle sources. Code
settling was 0.36 ns at ss_hot but 1.69 ns at tt, where the change from
code 0 to +127 alternated 0101. With 6-fin integration node resets as well
it settled in 0.19 ns at tt with a trim step of 3.53 mV and a level step of
2.71 mV (199 CPU s). This form mends section 3.11's floating nodes but not
the bit shares, so A13 was preferred.

Partly fixed. The DAC is monotonic over every code searched and every DAC
node is set in every cycle. The single-bit shifts at the summer output
(offset bench, tt) are +2.63, +5.61, +14.56 and +30.88 mV for codes 1, 2, 4
and 8 and -4.84, -7.83, -15.32 and -31.74 mV for -1 to -8, against a step
of 3.89 mV at code 16. Bits 0 and 1 still give 0.7 of a step on the
positive side, so code 7 to 8 is a gap of 2.1 steps there. Each bit node
carries the same 0.15 fF of estimated wire, which weighs most on the
smallest bits. The bits also add up to less than their sum, since the tail
rises with the DAC current. In the search, codes 15 and 31 lie 4.0 and 13.0
mV below the sums of their bits, and codes 15 to 16 and 31 to 32 are gaps
of 2.7 and 2.8 steps.

3.15 Threshold set through precharged node charge
-------------------------------------------------

Case. In the cell of section 3.14 each bit was a code switch from the
integration node, a unit and a sign switch to the shared tail. While clk
was low the node between code switch and unit charged to about 0.6 V, so
most of a code's shift arrived as charge during regeneration rather than as
current during integration. Codes +8 and +16 referred to only 5.0 and
12.1 mV when the output had fallen by 10%, against 31 and 61 mV from the
bench. The low bits gave 0.7 of a step, the step followed the summer's
common mode (a factor of 2.86 over the corners), code +127 followed vbn at
power-up, and the high codes added up to less than their bits. The
fourteen attempts of section 3.14 all varied that topology.

Fix. A trim pair in parallel with the input pair on the same tail, whose
gates sit at a trim voltage either side of a common mode, set by a current
DAC referenced to the bias current in two resistor legs (section 1.1).
The attempts below were made on copies of the netlist and run with the
slicer bench (``python3 -m benches.slicer --corner C``, schematic, on the
copy, with the search of the near-zero codes), with operating points of
the DAC alone, and with a threshold search of the form of
``benches/tb_slicer_dac.sp`` cut to codes 0 and +40, searched after a
decision 0 and after a decision 1 (200 ohm source), whose difference is
the decision history. They are listed in the order in which they were
made.

A15. An 8-fin trim pair (twice the input pair) at plus and minus half the
trim voltage about a replica of the summer's output common mode (9.3 kohm
from vdd with four vbn mirror fins), fed by a PMOS mirror of a binary NMOS
DAC into one leg and a copy of that DAC from the other. At tt the trim step
was 2.95 mV but the level step 3.67 mV. The input pair nears cut-off at
the high codes while the larger trim pair swings half as far, so the
threshold expands. The PMOS source lost 22% of its current at code +127
with 125 mV across it, and the difference between source and sink moved
the replica by 73 mV. The DNL was 2.1 steps, the code changes alternated,
and the kick was 3.7 mV. Rejected.

A16. A 4-fin trim pair, so that the two pairs' curves cancel, with both
legs as resistors from vdd sharing a constant current (section 1.1), no
cascodes and no integration capacitors. At tt the trim and level steps
were 3.03 and 3.03 mV. The code changes did not settle. At the change from
0 to +127 the unit drains fell by 0.1 V and kicked vbt down by 10.8 mV,
and the subthreshold units recovered over 0.6 ns. Near code 0 the threshold
depended on the last decision by 2.2 mV (0.3 mV with the cell of section
3.14), because the trim pair doubles the current that discharges the
integration nodes and halves the integration gain. The DNL read 1.2 steps
and the kick 3.75 mV. Rejected.

A17. A16 with a cascode on every unit, 4 fF on each integration node and a
16-fin unit diode with 100 fF. The history fell to 0.41 mV (1.25 mV with
1 fF, 0.82 mV with 2 fF, 0.57 mV with 3 fF). At tt the steps were 3.05
and 3.05 mV, the DNL 0.14 steps and the kick 0.66 mV, and at ss_hot 3.53
and 3.46 mV. The change from 0 to +127 still drifted for over a nanosecond
at both corners. vcas, fed by the same copy as vbt through 22 kohm into
50 fF, dipped by 5 mV at the change, and while it recharged the unit diode
lost current. Rejected.

A18. A17 with separate copies of 19.7 uA for vbt and for vcas, a 64-fin
unit diode and 2 fF on vcas. At tt the steps were 3.06 and 3.06 mV, the
DNL 0.10 steps, the code changes settled in 0.69 ns and the kick was
0.66 mV. At ff_cold the steps were 2.69 and 2.69 mV and the code changes
settled in 0.52 ns. Power-up did not settle at either corner. With 100 fF
on vbt the unit diode slewed for 1 ns after the ramp, so the installed cell
has 20 fF, with Rt at 4.3 kohm to centre the step between the corners.

Power-up. In A18 the threshold at code +127 moved by about 6 mV for every
mV of vbn. At tt vbn lay at 339.3 mV at 1.9 ns and 338.3 mV at 2.7 ns
against 337.1 mV final, because the bias cell's start-up copy left an
error of up to 2% that decayed through its diode and filter over 1.5 to
2.1 ns. The DAC takes its unit current from vbn by design, so the bias cell
was given a regulated reference that holds vbn within 0.05% of its final
value from 1.12 ns at every corner (bias notes). With it the power-up
settles within 1.63 ns at ss_cold and 1.29 ns at tt.

Fixed. The DAC step holds within a factor of 1.21 over the corners, the
DNL stays under 0.2 step, every code change settles within 0.86 ns, and
power-up settles within 2 ns at the corners run.
