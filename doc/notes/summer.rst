======================
Summer design notes
======================

1. Design
=========

The summer adds the CTLE output and two DFE taps as currents into one pair
of 1.9 kohm load resistors to vdd. The main pair is nmos_slvt with a split
tail, one vbn mirror under each source and a resistor (Rdegen) between the
sources. The degeneration sets the gain to about 0.52 at tt and keeps the
pair linear for a differential input of 250 mV one-sided. The pair runs at
about 3 uA a fin so that its sources stay high enough for the tails. Each
tap has two nmos_slvt pairs on the same data inputs with opposite drain
connections. Pair a serves sign 0 and pair b sign 1, so the gate to drain
feedthrough of the two pairs cancels and no switch sits in the output path.

Each tap DAC has five binary units of 0.4 uA a fin. Unit K is a stack of
two nmos_lvt devices of 2^K fins (unit and mid) whose gates sit on dac_gate.
dac_gate comes from a small bias inside the cell: one vbn fin (Nbias_ref)
draws 4.8 uA through a pmos_lvt mirror of stacked devices, whose copy feeds
a diode-connected nmos_lvt of 6 fins (Nbias_diode). An nmos_slvt bit switch
takes the unit to the bank node when its code bit is set, and an nmos_slvt
dump switch driven by an inverter takes it to the dump pair otherwise. The
bank goes to pair a or pair b through one of two 4-fin sign switches, and
one inverter serves the sign bit. Every unit flows into the loads through
either a tap pair or the dump pair, so the load current, and with it the
output common mode, does not move with the codes. The dump pair gate sits at
0.65 vdd from a divider. The codes are static while the lane runs, so the
switches are sized for their drop and not for speed.

A tap step is 0.77 mV at tt, so a full-scale tap is 24 mV, and the output
common mode is vdd less about 60 uA a side in 1.9 kohm x rscale (49 uA of
main tail and 12 uA of DAC). The DAC's share follows vbn less closely than
the tails, through the pmos mirror, and the rule holds within 4 mV at the
four corners (out_cm_v in section 2.1).

The summer holds 88 transistors, of which 38 are in each tap DAC and its
pairs and 6 in the DAC bias.

The devices and their sizes are listed below.

=====================  =============  ============  ===================================
Instance               Model          Size          Role
=====================  =============  ============  ===================================
R1, R2                 resistor       1.9 kohm      load to vdd, 0.77 mV a DAC step
Nmain_p, Nmain_n       nmos_slvt      16 fins       main pair
Ntail_p, Ntail_n       nmos_lvt       10 fins       49 uA tail on each source
Rdegen                 resistor       5.0 kohm      degeneration between the sources
Ndump_p, Ndump_n       nmos_slvt      6 fins        dump pair, 2 uA a fin at codes 0
R5, R6                 resistor       35k, 65k      dump gate at 0.65 vdd
NtapN_a_*, NtapN_b_*   nmos_slvt      5 fins        tap pairs (0.21 to 0.27 fF on each d input)
NtapN_sign_a, _sign_b  nmos_slvt      4 fins        bank to pair a or pair b
NtapN_invs_*           nmos/pmos_lvt  1 fin         sign inverter
NtapN_unitK, _midK     nmos_lvt       2^K fins      unit K, stack of two on dac_gate
NtapN_bitK             nmos_slvt      1, 1, 2, 4,   unit K to the bank
                                      8 fins
NtapN_dumpK            nmos_slvt      1, 1, 1, 2,   unit K to the dump pair
                                      4 fins
NtapN_invK_*           nmos/pmos_lvt  1 fin         dump switch gate
Nbias_ref              nmos_lvt       1 fin         4.8 uA from vbn
Nbias_mirror, _top     pmos_lvt       2 fins each   diode side of the stacked mirror
Nbias_out, _top        pmos_lvt       2 fins each   copy into the DAC diode
Nbias_diode            nmos_lvt       6 fins        dac_gate, 0.8 uA a fin
=====================  =============  ============  ===================================

2. Results
==========

2.1 Block figures
-----------------

Every figure below is from the schematic, from benches/tb_summer.sp (gain to
settling and tap linearity), benches/tb_summer_headroom.sp (capacitance and
margins) and benches/tb_summer_linearity.sp (DC transfer), each run as
``make deck-NAME CORNER=C`` with the bias cell of the same revision. The
output is loaded by the gates of two StrongARM input pairs (nmos_slvt, 6
fins a side, channel on) and 1 fF on each port net. The input comes through
500 ohm a side, and d1 and d2 come from CMOS inverters. The main cursor is
half the peak excursion for a one-UI pulse of 100 mV one-sided, and the
settling time runs from the 50% point of the d1 edge to 90% of the output
step at magnitude 31. The tap INL and DNL are taken over the 63 signed codes
with b1 = b2 = +1, against the line through codes -31 and +31, and the worst
code is given. The compression is the loss of the large-signal gain at a
differential input of plus and minus 250 mV against the gain at plus and
minus 10 mV, with the worse sign taken. It is given with the input common
mode at 5/7 vdd, where the CTLE holds its output, and at a fixed 0.5 V
(suffix _cm050).

The figures at the four corners are listed below.

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_hot   ss_cold  ff_cold
=====================================  =======  =======  =======  =======
out_cm_v (V)                           0.585    0.532    0.538    0.637
summer_power_mw                        0.097    0.091    0.088    0.103
summer_gain                            0.525    0.498    0.557    0.537
summer_bw_ghz                          35.3     27.8     34.2     38.9
main_cursor_mv                         52.0     49.5     55.4     53.4
tap1_lsb_mv, tap2_lsb_mv               0.774    0.887    0.800    0.673
tap1_inl_lsb, tap2_inl_lsb             0.12     0.14     0.11     0.11
tap1_dnl_lsb, tap2_dnl_lsb             0.04     0.03     0.03     0.02
tap1_settle_ps                         11.8     14.4     12.6     10.1
tap1_overshoot_pct                     13.8     12.5     16.6     13.8
tap1_gate_ff                           0.24     0.27     0.21     0.23
input_ff                               0.31     0.30     0.29     0.33
summer_out_250mv_mv                    125.5    120.5    136.3    126.4
summer_compression_db_250mv            0.38     0.39     0.26     0.51
summer_compression_db_250mv_cm050      0.38     0.46     0.28     0.53
=====================================  =======  =======  =======  =======

The overshoot is a larger share of a smaller step than before section 3.17.
In millivolts it fell, from 8.3 to 6.9 mV at ss_hot. With every wire load
doubled (``python3 -m benches.run_deck benches/tb_summer.sp --corner C
--wire-scale 2``) the bandwidth is 24.1, 18.6 and 23.0 GHz and the tap-1
settling 18.4, 22.8 and 19.9 ps at tt, ss_hot and ss_cold. At ss_hot that
leaves 2.2 ps of the 25 ps budget, against 3.1 ps before section 3.17.

2.2 Headroom at the lane input
------------------------------

Every transistor of a current path is judged by its margin above
saturation, Vds less the model's vdssat, at no input and at the largest
input that the summer sees in the lane. A DAC unit is judged by its top
device, from its drain to the node between the two devices. The tap pairs
and the bit, sign and dump switches run in triode by design, and the dump
pair is judged only where it carries the DAC current.

With no input the deck sets the input common mode to 0.45, 0.50 and 0.55 V,
each with codes 0 and with both taps at 31 of opposite signs. The lane input
is the largest one-sided CTLE output for the worst bit pattern through the
channel, at CTLE code 15, which gives the largest figure of the 16 codes at
every corner, and at the CTLE's output common mode. The deck applies it with
both signs, with codes 0 and with both taps at 31 of opposite signs, so
that each output in turn is low while a full bank path hangs on it. The
deck finds the corner by its supply and temperature, and a crossed corner
is judged at the lane input of every corner. The lane inputs, from
``python3 -m benches.frontend --corner C`` on the schematic (ctle_out_cm_v
and ctle_lane_peak_mv), are listed below.

===========================  =======  =======  =======  =======
Lane input                   tt       ss_hot   ss_cold  ff_cold
===========================  =======  =======  =======  =======
Common mode (V)              0.494    0.465    0.469    0.520
Largest one-sided (mV)       246.8    253.8    301.3    221.3
===========================  =======  =======  =======  =======

The figure is a linear bound: it sums the magnitudes of the front end's
small-signal cursors, while the CTLE compresses at its largest outputs.

The margins below are from ``make deck-summer_headroom CORNER=C`` on the
schematic (margin_GROUP_zero_mv and margin_GROUP_lane_mv), in millivolts,
with the device that sets each least margin.

===========================  =======  =======  =======  =======  =================
Margin (mV)                  tt       ss_hot   ss_cold  ff_cold  Least at
===========================  =======  =======  =======  =======  =================
Tail, no input               94.9     70.4     67.8     117.9    Ntail, 0.45 V
Pair, no input               179.3    100.2    169.5    247.6    Nmain, 0.55 V
DAC, no input                124.8    81.2     88.7     164.9    Ntap unit 2, dump
Dump pair, no input          262.2    200.7    275.7    311.1    Ndump, 0.55 V
DAC bias, no input           215.3    156.4    153.4    271.4    Nbias_ref
Tail, lane input             67.1     16.2     2.0      120.9    Ntail, low side
Pair, lane input             69.7     24.5     42.1     125.0    Nmain, high side
DAC, lane input              124.8    81.3     88.8     164.9    Ntap unit 2, dump
Dump pair, lane input        202.9    145.3    202.3    255.4    Ndump, low side
DAC bias, lane input         215.3    156.4    153.4    271.4    Nbias_ref
===========================  =======  =======  =======  =======  =================

Every margin with no input holds 60 mV at every corner. At the lane input
the tail and the pair miss 60 mV at both slow corners, by 44 mV at ss_hot
(Ntail_p, 16.2 mV) and by 58 mV at ss_cold (Ntail_p, 2.0 mV). Section 3.17
gives the cause and what remains. With both taps at 31 pulling the same
output down and no input, the low output is 0.50 V at ss_hot and the pair
keeps 73.4 mV (margin_pair_fullscale_mv).

2.3 Crossed corners
-------------------

The summer's headroom deck was run at the crossed corners by ``make
crossed`` on the schematic, and its rows again by ``python3 -m
benches.crossed --only tb_summer_headroom`` after the last change to the
cell. The rows judge every group of margins against 60 mV. The summer figures are listed below in
millivolts, with the lane input of every corner applied at each crossing.

===========================  ===============  ==============  ===============  ===============
Summer margin (mV)           x_ss_cold_rlow   x_ff_hot_lowv   x_ff_hot_highv   x_ss_cold_highv
===========================  ===============  ==============  ===============  ===============
Tail, no input               68.4             124.5           127.2            69.0
Pair, no input               203.2            66.5            169.2            236.9
DAC, no input                89.3             117.9           161.0            131.1
Dump pair, no input          309.0            168.8           229.5            299.6
DAC bias                     153.4            220.5           287.7            220.8
Tail, lane input             20.4             55.9            81.3             3.5
Pair, lane input             85.5             -40.9           61.0             107.9
DAC, lane input              89.3             117.9           161.0            131.1
Dump pair, lane input        244.6            101.6           166.8            225.4
Result                       fail (tail)      fail (pair,     pass             fail (tail)
                                              tail)
===========================  ===============  ==============  ===============  ===============

With no input every crossing holds 60 mV. x_ff_hot_lowv, listed before at
-5.0 mV on the pair and 39.6 mV on the dump pair with 0.55 V at the input,
now keeps 66.5 and 168.8 mV. The rows still fail at three crossings on the
lane input, as at the slow corners.

3. Design failures
==================

3.1 Output common mode over corners
-----------------------------------

With fixed currents into resistors the common mode is k vdd - s X, where k
is the divider ratio of the load, s the resistor spread and X the drop at
tt. The taps alone need X of about 95 mV if the common mode is to stay fixed
over the codes, and the main pair adds its share of the gain, so the spread
from ss to ff is about 0.12 V against a 0.1 V window. The dump pair was
added, and the common mode was placed high so that the slow corners stay
near 0.45 V. The fast corner is left at 0.58 V. Lower load legs to vss (R3,
R4) once set the common mode as a fraction of vdd. They were removed with the
degenerated main pair (section 3.11).

3.2 Series sign switch starved the DAC
--------------------------------------

The first DAC stacked the tap pair, a sign switch, a bit switch and the
mirror. At code 31 the bit-4 mirror drain sat at 0.09 V at tt. The sign was
moved into the steering, so each cell had one switch to pair a, one to pair
b and one to the dump, and the tap devices became nmos_slvt. The DAC of
section 3.12 put the sign switch in series again. With nmos_slvt tap
devices, 32-fin sign switches and bit switches of two fins a unit, its bank
path kept 69 mV at ss_hot.

3.3 Tap-1 gate load
-------------------

Tap devices of 20 fins kept the mirrors out of triode but put about 2 fF on
each latch output, against a total of 1.6 fF that includes 1 fF of wire.
The tap devices were cut to 5 fins (0.35 fF for both gates on one input),
which limits the tap current to about 50 uA. The DAC unit therefore fell to
1.6 uA, made from three vbn fins in series, and the load rose to 2.15 kohm.

3.4 Steering switch drop
------------------------

Steering switches at 9.4 uA a fin dropped 66 mV and took most of the mirror
margin. They were sized 2^K fins for cell K (1.6 uA a fin, about 10 mV). The
dump switches kept that size, and the bit switches had two fins a unit,
because the sign switch added its own drop of 15 mV at ss_hot in the bank
path. Every switch shrank with the unit current in section 3.17.

3.5 PMOS bleed
--------------

A PMOS bleed was tried to take the DC current off the load, so that a more
linear main pair would not pull the common mode down. At 2.5 uA a fin the
pmos_slvt had a Vdsat of 0.13 V at tt and about 0.2 V at 125 C, and its
6.7 kohm output resistance cut the tap step from 2.72 to 2.39 mV. It was
removed.

3.6 Dump pair in triode
-----------------------

With its gate at vdd the dump pair either ran in triode, where it shunts the
output differentially, or left too little voltage for the DAC cells below
it at ss. The gate then came from a 0.73 vdd divider and the pair ran at
about 2 uA a fin, which left 74 mV on the dump pair and 65 mV on the DAC
cells at ss_hot. The divider sits at 0.65 vdd since section 3.17.

3.7 No operating point at -40 C
-------------------------------

At ss_cold and ff_cold the operating point failed in every homotopy. The
steering gates were NOR gates, and a NOR with both inputs high leaves the
node between its series pmos with no conducting path. The OSDI devices add
no gmin, so at -40 C that node was singular (it converged with a 1e11 ohm
shunt on every node). The NOR gates were replaced by select cells (a pass
gate and a clearing nmos) whose output is always driven. The present DAC has
no select cells, and every switch gate is a code input or an inverter
output. A bench case with
both d1 inputs low floated the tap source node in the same way and was
corrected.

3.8 Main pair margin at a high input common mode
------------------------------------------------

At ss_hot the output common mode was 0.451 V. With the input at 0.55 V the
main pair kept only 23 mV above saturation, and 72 mV with the input at
0.50 V. The pair kept 60 mV only while the input common mode was no more
than about 50 mV above the output common mode, so the full 0.45 to 0.55 V
input range was not met at ss_hot. More pair fins lower the gate to source
voltage, which helps the tails and hurts the pair, so 16 fins were chosen to
keep the tails above 60 mV with the input at 0.45 V. Section 3.17 raised the
output common mode by 81 mV at ss_hot, and the pair now keeps 101.3 mV with
the input at 0.55 V.

3.9 Overshoot after a tap-1 edge
--------------------------------

When the d1 inputs cross, the tap source node falls by about 0.1 V and is
recharged through the new on device, so the output overshot by 4 to 6%
(12.5 to 16.6% of the smaller step since section 3.17) and returns within
about 40 ps. The 90% point is still reached within 16 ps.
The overshoot repeats on every d1 edge, so to the adaptation it looks like a
small change in tap 2.

3.10 Both taps at full scale on one side
----------------------------------------

With both taps at 31 pulling the same output down and no input, the low
output reached 0.36 V at ss_hot and at ss_cold, and the main pair on that
side was in triode. The adapted taps cancel the inter-symbol interference at
the input, so this state is not expected in operation, and it is reported
apart from the margins above. With the smaller DAC of section 3.17 the low
output is 0.50 V at ss_hot and the pair keeps 73.4 mV.

3.11 Main pair clipped in the lane
----------------------------------

In the transistor lane (tt, PRBS7 through the 14 dB channel, CTLE at code
15) the CTLE output carried a main cursor of about 175 mV one-sided, and the
summer output was clipped at about 147 mV differential. The sampled values
averaged 73 mV against 193 mV in the linear link model. The main pair then
had a 58 uA tail into 2.15 kohm and no degeneration, so it acted as a
limiter with a small-signal gain of 1.1.

The main pair was given split tails of 49 uA each and 4.6 kohm between its
sources (5.0 kohm since section 3.17). Its largest differential output is the
tail current times the load, and the load drop is bounded by the common
mode. Because the taps then held about 95 mV of that drop, the product could
be no more than about 190 mV whatever the power. R3 and R4 were removed to
give the pair all of it, and the load was cut to 1.9 kohm, which lowered the
tap drop and the DAC step to 2.9 mV at tt. The gain was set to about 0.5, so 250 mV in gives about 120 mV out and
the loss stays under 1 dB. A gain of 0.6 (3.2 kohm, 12 pair fins) lost
0.9 dB at tt, 1.2 dB at ss_hot and 1.3 dB at ff_cold with the input at
0.5 V. At ss_hot the loss is 0.88 dB with the input at 5/7 vdd and 1.08 dB
at 0.5 V, the corner with the least pair margin. Scaled by the gain at tt,
the 175 mV cursor seen in the lane gives about 92 mV at the output, which
has not yet been run in the lane. The power was 0.14 mW at tt, well inside
its budget, because the headroom and not the current limits the swing.

3.12 Device count of the tap DACs
---------------------------------

Each tap DAC had, for each bit, a three-device mirror, three steering
switches, an inverter and two select cells, so the summer held 158 devices.
The two summers then made up about a third of the transistor lane, whose
simulation cost follows its device count. The codes are static while the
lane runs, so the per-bit selection logic bought nothing in speed. Each unit
now has one bit switch into a bank node and one dump switch, and one pair of
sign switches serves the whole bank. The bottom mirror devices of units 0 to
2 were merged into one 7-fin foot, which is exact because the units always
carry their current. The summer now holds 88 devices. The tap steps are
within 0.2% of the previous DAC at all four corners, and the common mode,
the gain and the margins of section 2 within 0.5 mV or 0.1%, because the
dump path still sets the DAC margin. The bank path falls from 76 to 69 mV at
ss_hot. The costs are given in sections 3.13 and 3.14.

3.13 Shared unit sources and code linearity
-------------------------------------------

A first version kept only the top device of each unit and shared two lower
devices. The unit currents then divide by the output conductance of one
device, and a unit in the bank and a unit in the dump see drain voltages 25
to 75 mV apart. The tap INL rose to 0.43 LSB at ss_hot (0.21 before) and
0.32 LSB at tt (0.02 before). With a mid device for each unit and one 31-fin
foot the INL was 0.27 LSB at ss_hot and 0.08 LSB at tt, and with a full
stack of three for each unit (92 devices) 0.24 and 0.01 LSB. Units 3 and 4
carried most of the current, so only they had a stack of their own. The INL
was then 0.24 LSB at ss_hot and 0.04 LSB or less at the other corners, and
the DNL 0.04 LSB or less. Since section 3.17 every unit has a stack of two
of its own on dac_gate, and the INL is 0.11 to 0.14 LSB of the smaller step.

3.14 Sign switch load at code 0
-------------------------------

At code 0 the tap pair on the high d input carries no current and conducts
with no drain to source voltage, so its source node, the on sign switch and
the bank node load the output through it. With 64-fin sign switches the
bandwidth fell to 14.1 GHz at ss_hot. With 16 fins and bit switches of one
fin a unit it was 19.2 GHz, but the bank path kept only 46 mV at ss_hot. The
sign switches were given 32 fins, which kept 69 mV on the bank path. The
bandwidth at code 0 was then 16.7 GHz at ss_hot against 20.8 GHz for the
previous DAC, the main cursor 1.4 to 2.4% lower, and the tap-1 settling 1.8
to 2.8 ps longer. With every wire load doubled at ss_hot the tap-1 settling
was 21.9 ps against 18.3 ps before, which left 3.1 ps of the 25 ps budget,
and the bandwidth 12.3 GHz against 15.3 GHz. The bandwidth was measured at
code 0 only. With a quarter of the bank current, the sign switches have 4
fins since section 3.17, which also shortened the tap-1 settling with every
wire load doubled at ss_hot from 23.8 to 22.8 ps against 8 fins.

3.15 PMOS dump switches
-----------------------

PMOS dump switches driven directly by the code bits would remove the ten
inverters. The dump node sat at 0.25 to 0.30 V at the slow corners, where a
pmos_slvt fin conducts 1.3 to 5 times less than an nmos_slvt fin with its
gate at vdd. With twice the fins the dump path kept -42 mV at ss_cold, and
with three times 19 mV. The dump switches are nmos_slvt.

3.16 Dump pair replaced by the opposite tap pair
------------------------------------------------

Without a dump pair, the units can steer between pair a and pair b, with a
fixed 31 half units added to the side that the sign selects, so both pairs
always carry current and no node floats at code 0. The summer then held 70
devices. The dump pair no longer loaded the outputs, so the gain rose by 4
to 8%, and the unit current of half an LSB came from a different stack, so
the tap step moved by -3.8% to +2.4% across the corners. The dump pair was
kept.

3.17 Headroom judged with no input
----------------------------------

The headroom deck set the input to zero. The design review found the main
pair at 107 mV with no input at ss_hot and at -13 mV with 200 mV at its
input (finding N3), while the lane puts up to 254 mV on it at ss_hot and
301 mV at ss_cold (section 2.2), and the crossed corner x_ff_hot_lowv missed
60 mV with no input (-5.0 mV on the pair and 39.6 mV on the dump pair, with
0.55 V at the input). The deck now judges every device at the lane input of
its corner as well.

With split tails each source follows its gate. The high side's pair loses
the input's rise and the output's fall, and the low side's tail loses the
input's fall. The two margins added together are the low output less the
source swing less both vdssat, whatever the input common mode or the pair's
threshold, so no choice of fins or flavour could give both 60 mV. The only
large term left to change was the load drop. At ss_hot it was about 212 mV,
of which 108 mV was the DAC's full scale, which flows in the loads at every code
through the dump pair or a tap pair so that the common mode does not move
with the codes. The tt lane trains tap 1 to code 3 and tap 2 to 0 and -1
(Cinra receiver slice datasheet, section 6), a tenth of the range.

The DAC's unit was cut from 1.6 to 0.4 uA a fin, so the tap step fell from
2.86 to 0.77 mV at tt and the full scale from 89 to 24 mV. The units run from
a bias of their own (dac_gate) as stacks of two, which need less headroom
than the stacks of three on vbn. The switches and the dump pair shrank with
the current, and the dump gate came down to 0.65 vdd to share the freed
headroom. Rdegen went from 4.6 to 5.0 kohm to hold the gain at tt. The
changes at the four corners are listed below, each as the previous cell
against the present one (``make deck-summer`` and ``make
deck-summer_linearity``, schematic).

=============================  ==================  ==================  ==================  ==================
Figure                         tt                  ss_hot              ss_cold             ff_cold
=============================  ==================  ==================  ==================  ==================
out_cm_v (V)                   0.516, 0.585        0.451, 0.532        0.457, 0.538        0.581, 0.637
Load current a side (uA)       96.8, 60.7          97.9, 60.7          95.2, 58.2          95.4, 60.9
summer_gain                    0.525, 0.525        0.465, 0.498        0.555, 0.557        0.546, 0.537
tap1_lsb_mv                    2.86, 0.774         3.16, 0.887         3.25, 0.800         2.41, 0.673
summer_compression_db_250mv    0.59, 0.38          0.88, 0.39          0.49, 0.26          0.66, 0.51
summer_power_mw                0.141, 0.097        0.134, 0.091        0.130, 0.088        0.147, 0.103
=============================  ==================  ==================  ==================  ==================

The load current is (vdd - out_cm_v) / (1.9 kohm x rscale). The gain at
ss_hot rose because the pair no longer works near triode there. Every
margin with no input now holds 60 mV at every corner and crossing, and the
crossed corner x_ff_hot_lowv keeps 66.5 mV on the pair and 168.8 mV on the
dump pair.

At the lane input the tail and the pair still miss at both slow corners
(16.2 mV on Ntail_p at ss_hot, 2.0 mV on Ntail_p at ss_cold). Their sum at
ss_hot is 41 mV against the 120 mV that two margins of 60 mV need, and the
loads have little more to give: the main pair's own drop of 107 mV at ss_hot
is what its linear range needs at ff_cold, where nine tail fins instead of
ten raised the loss at 250 mV from 0.52 to 0.76 dB on a copy of the cell,
and the DAC's drop is now 27 mV. The rest needs a lower summer gain, a
smaller CTLE output or tails with less vdssat. Tails at about 1 uA a fin
from a diode of their own, on a copy of the cell in the same deck, added
about 35 mV on the tails at the slow corners, but their current then
followed vbn only within about 20% over the corners and crossings, and the
common mode with it. None of the three was made, because each changes the
gain, the linear range or the way the common mode follows vbn, on which the
slicers' threshold reference rests. The CTLE ahead of the summer misses in
the same way at its own largest input (front-end notes, section 3.12).
