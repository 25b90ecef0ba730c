======================
Summer design notes
======================

1. Design
=========

The summer adds the CTLE output and two DFE taps as currents into one pair
of load resistors. The main pair is nmos_slvt with a split tail, one vbn
mirror under each source and a resistor (Rdegen) between the sources. The
degeneration sets the gain to about 0.5 and keeps the pair linear for a
differential input of 250 mV one-sided. The pair runs at about 3 uA a fin so
that its sources stay high enough for the tails at an input common mode of
0.45 V. Each tap has two nmos_slvt pairs on the same data inputs with
opposite drain connections. Pair a serves sign 0 and pair b sign 1, so the
gate to drain feedthrough of the two pairs cancels and no switch sits in the
output path. The loads go to vdd only, because the main pair swing needs all
of the drop that the common mode allows (section 3.11).

Each tap DAC has five binary units of 1.6 uA a fin. Units 3 and 4 are three
nmos_lvt devices of 2^K fins in series from vbn (unit, mid and low). Units 0
to 2 are two such devices (unit and mid) on a 7-fin foot that the three
share. The foot always carries all 7 units, because every unit conducts at
every code. An nmos_slvt bit switch takes the unit to the bank node when its
code bit is set, and an nmos_slvt dump switch driven by an inverter takes it
to the dump pair otherwise. The bank goes to pair a or pair b through one of
two 32-fin sign switches, and one inverter serves the sign bit. The current
in the load, and with it the output common mode, therefore does not move
with the codes. The dump pair gate sits at 0.73 vdd from a divider. The
codes are static while the lane runs, so the switches are sized for their
drop and not for speed.

The summer holds 88 devices, of which 41 are in each tap DAC and its pairs.

The devices and their sizes are listed below.

=====================  =============  ============  ===================================
Instance               Model          Size          Role
=====================  =============  ============  ===================================
R1, R2                 resistor       1.9 kohm      load to vdd, 2.9 mV a DAC step
Nmain_p, Nmain_n       nmos_slvt      16 fins       main pair
Ntail_p, Ntail_n       nmos_lvt       10 fins       49 uA tail on each source
Rdegen                 resistor       4.6 kohm      degeneration between the sources
Ndump_p, Ndump_n       nmos_slvt      24 fins       dump pair
R5, R6                 resistor       27k, 73k      dump gate at 0.73 vdd
NtapN_a_*, NtapN_b_*   nmos_slvt      5 fins        tap pairs (0.35 fF on each d input)
NtapN_sign_a, _sign_b  nmos_slvt      32 fins       bank to pair a or pair b
NtapN_invs_*           nmos/pmos_lvt  1 fin         sign inverter
NtapN_unitK, _midK     nmos_lvt       2^K fins      unit K, in series
NtapN_low3, _low4      nmos_lvt       2^K fins      bottom of units 3 and 4
NtapN_foot             nmos_lvt       7 fins        bottom shared by units 0 to 2
NtapN_bitK             nmos_slvt      2^(K+1) fins  unit K to the bank
NtapN_dumpK            nmos_slvt      2^K fins      unit K to the dump pair
NtapN_invK_*           nmos/pmos_lvt  1 fin         dump switch gate
=====================  =============  ============  ===================================

2. Results
==========

Every figure below is from the schematic, from benches/tb_summer.sp (gain to
settling and tap linearity), benches/tb_summer_headroom.sp (capacitance and
margins) and benches/tb_summer_linearity.sp (DC transfer), each run as
``python3 -m benches.run_deck benches/tb_NAME.sp --corner CORNER`` with the
bias cell of the same revision. The output is loaded by the gates of two
StrongARM input pairs (nmos_slvt, 6 fins a side, channel on) and 1 fF on each
port net. The input comes through 500 ohm a side, and d1 and d2 come from
CMOS inverters. The main cursor is half the peak excursion for a one-UI pulse
of 100 mV one-sided, and the settling time runs from the 50% point of the d1
edge to 90% of the output step at magnitude 31. The tap INL and DNL are taken
over the 63 signed codes with b1 = b2 = +1, against the line through codes
-31 and +31, and the worst code is given. The compression is the loss of the
large-signal gain at a differential input of plus and minus 250 mV against
the gain at plus and minus 10 mV, with the worse sign taken. It is given with
the input common mode at 5/7 vdd, where the CTLE holds its output, and at a
fixed 0.5 V (suffix _cm050). The DAC margin is the least of the bank path
(both taps at 31) and the dump path (codes 0).

The figures at the four corners are listed below.

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_hot   ss_cold  ff_cold
=====================================  =======  =======  =======  =======
out_cm_v (V)                           0.516    0.451    0.457    0.581
summer_power_mw                        0.141    0.134    0.130    0.147
summer_gain                            0.525    0.465    0.555    0.546
summer_bw_ghz                          21.1     16.7     20.5     34.1
main_cursor_mv                         51.4     43.0     53.7     53.9
tap1_lsb_mv, tap2_lsb_mv               2.86     3.16     3.25     2.41
tap1_inl_lsb, tap2_inl_lsb             0.03     0.24     0.04     0.03
tap1_dnl_lsb, tap2_dnl_lsb             0.02     0.04     0.02     0.02
tap1_settle_ps                         13.0     15.4     13.4     10.9
tap1_overshoot_pct                     5.4      4.2      5.8      6.3
tap1_gate_ff                           0.34     0.38     0.32     0.28
summer_out_250mv_mv                    122.6    107.8    132.7    126.4
summer_compression_db_250mv            0.59     0.88     0.49     0.66
summer_compression_db_250mv_cm050      0.59     1.08     0.63     0.67
margin_tail_mv                         94       68       66       117
margin_dac_mv                          128      65       80       183
margin_dump_mv                         139      70       146      197
margin_pair_cm050_mv                   163      72       142      244
margin_pair_cm055_mv                   113      23       91       194
=====================================  =======  =======  =======  =======

The bank path alone keeps 69 mV at ss_hot and 130 mV at ss_cold. With every
wire load doubled (tt, tb_summer.sp) the bandwidth falls to 15.2 GHz and the
tap-1 settling rises to 18.2 ps.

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
b and one to the dump, and the tap devices became nmos_slvt. The present DAC
has the sign switch in series again (section 3.12). With nmos_slvt tap
devices, 32-fin sign switches and bit switches of two fins a unit, the bank
path keeps 69 mV at ss_hot.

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
dump switches keep that size. The bit switches have two fins a unit, because
the sign switch adds its own drop of 15 mV at ss_hot in the bank path.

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
it at ss. The gate now comes from a 0.73 vdd divider and the pair runs at
about 2 uA a fin, which leaves 74 mV on the dump pair and 65 mV on the DAC
cells at ss_hot.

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

At ss_hot the output common mode is 0.451 V. With the input at 0.55 V the
main pair keeps only 23 mV above saturation, and 72 mV with the input at
0.50 V. At ss_hot the pair keeps 60 mV only while the input common mode is
no more than about 50 mV above the output common mode. The CTLE regulates
its output to about 0.71 vdd (0.475 V at ss), which lies inside that range,
but the full 0.45 to 0.55 V input range is not met at ss_hot. More pair fins
lower the gate to source voltage, which helps the tails and hurts the pair,
so 16 fins were chosen to keep the tails above 60 mV with the input at
0.45 V.

3.9 Overshoot after a tap-1 edge
--------------------------------

When the d1 inputs cross, the tap source node falls by about 0.1 V and is
recharged through the new on device, so the output overshoots by 4 to 6%
and returns within about 40 ps. The 90% point is still reached within 16 ps.
The overshoot repeats on every d1 edge, so to the adaptation it looks like a
small change in tap 2.

3.10 Both taps at full scale on one side
----------------------------------------

With both taps at 31 pulling the same output down and no input, the low
output reaches 0.36 V at ss_hot and at ss_cold, and the main pair on that
side is in triode. The adapted taps cancel the inter-symbol interference at the input,
so this state is not expected in operation, and it is reported apart from
the margins above.

3.11 Main pair clipped in the lane
----------------------------------

In the transistor lane (tt, PRBS7 through the 14 dB channel, CTLE at code
15) the CTLE output carried a main cursor of about 175 mV one-sided, and the
summer output was clipped at about 147 mV differential. The sampled values
averaged 73 mV against 193 mV in the linear link model. The main pair then
had a 58 uA tail into 2.15 kohm and no degeneration, so it acted as a
limiter with a small-signal gain of 1.1.

The main pair now has split tails of 49 uA each and 4.6 kohm between its
sources. Its largest differential output is the tail current times the load,
and the load drop is bounded by the common mode. Because the taps hold about
95 mV of that drop, the product can be no more than about 190 mV whatever
the power. R3 and R4 were removed to give the pair all of it, and the load
was cut to 1.9 kohm, which lowers the tap drop and the DAC step to 2.9 mV at
tt. The gain was set to about 0.5, so 250 mV in gives about 120 mV out and
the loss stays under 1 dB. A gain of 0.6 (3.2 kohm, 12 pair fins) lost
0.9 dB at tt, 1.2 dB at ss_hot and 1.3 dB at ff_cold with the input at
0.5 V. At ss_hot the loss is 0.88 dB with the input at 5/7 vdd and 1.08 dB
at 0.5 V, the corner with the least pair margin. Scaled by the gain at tt,
the 175 mV cursor seen in the lane gives about 92 mV at the output, which
has not yet been run in the lane. The power is 0.14 mW at tt, well inside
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
carry most of the current, so only they have a stack of their own. The INL
is then 0.24 LSB at ss_hot and 0.04 LSB or less at the other corners, and
the DNL 0.04 LSB or less.

3.14 Sign switch load at code 0
-------------------------------

At code 0 the tap pair on the high d input carries no current and conducts
with no drain to source voltage, so its source node, the on sign switch and
the bank node load the output through it. With 64-fin sign switches the
bandwidth fell to 14.1 GHz at ss_hot. With 16 fins and bit switches of one
fin a unit it was 19.2 GHz, but the bank path kept only 46 mV at ss_hot. The
sign switches have 32 fins, which keeps 69 mV on the bank path. The bandwidth
at code 0 is 16.7 GHz at ss_hot against 20.8 GHz for the previous DAC, the
main cursor is 1.4 to 2.4% lower, and the tap-1 settling is 1.8 to 2.8 ps
longer. With every wire load doubled at ss_hot the tap-1 settling is 21.9 ps
against 18.3 ps before, which leaves 3.1 ps of the 25 ps budget, and the
bandwidth is 12.3 GHz against 15.3 GHz. The bandwidth was measured at code 0
only.

3.15 PMOS dump switches
-----------------------

PMOS dump switches driven directly by the code bits would remove the ten
inverters. The dump node sits at 0.25 to 0.30 V at the slow corners, where a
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
