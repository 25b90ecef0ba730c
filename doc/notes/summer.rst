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
output path. The tap DAC is five binary cells of three nmos_lvt fins in
series from vbn (1.6 uA a unit). Each cell is steered by nmos_slvt switches
to pair a, pair b or a shared dump pair, so the current in the load, and
with it the output common mode, does not move with the codes. The dump pair
gate sits at 0.73 vdd from a divider. The loads go to vdd only, because the
main pair swing needs all of the drop that the common mode allows (section
3.11).

The devices and their sizes are listed below.

=====================  ===============  ============  ==================================
Instance               Model            Size          Role
=====================  ===============  ============  ==================================
R1, R2                 resistor         1.9 kohm      load to vdd, 2.9 mV a DAC step
Nmain_p, Nmain_n       nmos_slvt        16 fins       main pair
Ntail_p, Ntail_n       nmos_lvt         10 fins       49 uA tail on each source
Rdegen                 resistor         4.6 kohm      degeneration between the sources
Ndump_p, Ndump_n       nmos_slvt        24 fins       dump pair
R5, R6                 resistor         27k, 73k      dump gate at 0.73 vdd
NtapN_a_*, NtapN_b_*   nmos_slvt        5 fins        tap pairs (0.35 fF on each d input)
NtapN_mirrorK, _stack  nmos_lvt         2^K fins x 3  DAC cell K, in series
NtapN_steer_*K         nmos_slvt        2^K fins      steering to a, b or dump
select cells           nmos/pmos_lvt    1 fin         pass gate and clear per bit
=====================  ===============  ============  ==================================

2. Results
==========

Every figure below is from the schematic, from benches/tb_summer.sp (gain to
settling), benches/tb_summer_headroom.sp (capacitance and margins) and
benches/tb_summer_linearity.sp (DC transfer), with the output loaded by the
gates of two StrongARM input pairs (nmos_slvt, 6 fins a side, channel on)
and 1 fF on each port net. The input comes through 500 ohm a side, and d1
and d2 come from CMOS inverters. The main cursor is half the peak excursion
for a one-UI pulse of 100 mV one-sided, and the settling time runs from the
50% point of the d1 edge to 90% of the output step at magnitude 31. The
compression is the loss of the large-signal gain at a differential input of
plus and minus 250 mV against the gain at plus and minus 10 mV, with the
worse sign taken. It is given with the input common mode at 5/7 vdd, where
the CTLE holds its output, and at a fixed 0.5 V (suffix _cm050).

The figures at the four corners are listed below.

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_hot   ss_cold  ff_cold
=====================================  =======  =======  =======  =======
out_cm_v (V)                           0.516    0.451    0.457    0.581
summer_power_mw                        0.141    0.134    0.130    0.147
summer_gain                            0.525    0.465    0.555    0.546
summer_bw_ghz                          22.6     20.8     21.5     33.9
main_cursor_mv                         52.5     44.0     55.1     54.7
tap1_lsb_mv, tap2_lsb_mv               2.87     3.16     3.25     2.41
tap1_settle_ps                         10.6     12.6     11.0     9.2
tap1_overshoot_pct                     7.0      6.0      6.9      7.6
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

With every wire load doubled (tt, tb_summer.sp) the bandwidth falls to
16.5 GHz and the tap-1 settling rises to 14.7 ps.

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
moved into the steering, so each cell has one switch to pair a, one to pair
b and one to the dump, and the tap devices became nmos_slvt.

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
margin. They are now sized 2^K fins for cell K (1.6 uA a fin, about 10 mV).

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
gate and a clearing nmos) whose output is always driven. A bench case with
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
recharged through the new on device, so the output overshoots by about 6%
and returns within about 40 ps. The 90% point is still reached within 13 ps.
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
