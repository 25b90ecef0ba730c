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
outputs and both integration nodes at vdd. Two 0.12 fF capacitors couple
each input to the opposite integration node and cancel part of the
kickback.

The threshold DAC adds a pull-down current to one integration node. The
sign bit selects the bank: sign 0 biases the xn bank, which speeds up xn,
so inp must exceed inn by the threshold before outp falls. Each bank has
binary units of 1 to 64 nmos_lvt fins with their sources on the tail node,
so they turn on with the tail and keep the same headroom as the input
pair. The bank bias comes from one 5 uA unit of vbn (one nmos_lvt fin),
mirrored 3:2 by pmos_lvt devices into a one-fin nmos_lvt diode, which gives
7.5 uA a fin with the source at vss. The idle bank's diode is pulled to vss.
Both banks are switched to their integration nodes by the same code bit,
so both nodes carry the same capacitance at every code. A code bit that is
off ties its two unit drains to the tail, because a floating drain stops
the operating point at ss_cold.

The devices and their sizes are listed below.

=========================  =========  ===============  ====================================
Instance                   Model      Fins             Role
=========================  =========  ===============  ====================================
Ntail                      nmos_slvt  28               clocked tail
Ninp, Ninn                 nmos_slvt  4                input pair
Ncrossp, Ncrossn           nmos_slvt  10               cross-coupled NMOS
Npullp, Npulln             pmos_slvt  4                cross-coupled PMOS
Nresetp, Nresetn           pmos_slvt  3                output reset
Nprechp, Nprechn           pmos_slvt  3                integration node reset
Cneutp, Cneutn             capacitor  0.12 fF          input to opposite integration node
Nref                       nmos_lvt   1                5 uA from vbn
Nrefload, Nmirror          pmos_lvt   2, 3             3:2 mirror, 7.5 uA
Nsteerp, Nsteern           pmos_lvt   1                sign steering of the mirror current
Ndiodep, Ndioden           nmos_lvt   1                bank bias diodes (vbnp, vbnn)
Nparkp, Nparkn             nmos_lvt   1                idle bank bias to vss
Cbiasp, Cbiasn             capacitor  200 fF           bank bias hold
Nunitp<i>, Nunitn<i>       nmos_lvt   2^i              DAC units, sources on the tail
Nswitchp<i>, Nswitchn<i>   nmos_slvt  1,1,1,1,2,3,6    code switches to xp, xn
Nparkap<i>, Nparkan<i>     nmos_lvt   1                tie an unused bit to the tail
Nsign*, Nbit*              lvt        1                static code inverters
=========================  =========  ===============  ====================================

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
strongarm   inp, inn    summer output, common mode 0.45 to 0.55 V
strongarm   clk         CMOS clock, samples on the rising edge
strongarm   outp, outn  active low, both high while clk is low
strongarm   dac[7:0]    static CMOS code, bit 7 sign, bits 6:0 magnitude
strongarm   vbn         bias from the ``bias`` cell
sr_latch    sp, sn      outp, outn of the StrongARM
sr_latch    q, qb       far tap-1 pair of the other path's summer
sr_latch    qd, qdb     tap 2 and the deserialiser
==========  ==========  ==================================================

2. Results
==========

Every figure below is from the schematic, from ``benches/tb_slicer.sp``
(timing, kickback and power) and ``benches/tb_slicer_dac.sp`` (threshold
against code), each run at one corner with ``make deck-slicer`` and
``make deck-slicer_dac``. Both decks drive one ``strongarm`` and its
``sr_latch`` from a source of 200 ohm a side at a common mode of 0.5 V, with
a CMOS inverter chain as the 6 GHz clock and vbn from the ``bias`` cell with
a steady 20 uA reference. The latch outputs carry their lane loads (0.6 fF
on q and qb, 2 fF on qd and qdb) plus 1 fF of wire on every port net. Every
transient starts from the operating point, so the DAC bias is settled.

The delays run from the 50% point of the rising clock to the 50% point of
the output, and each is the worse of a +10 mV and a -10 mV decision.
clk_to_both_ps waits for both q and qb, and the _cm045 and _cm055 rows
repeat it at an input common mode of 0.45 V and 0.55 V. The kickback is the
largest change of the differential input across the source resistors from 35
ps before a clock edge to 100 ps after it, with 150 mV at the input (10 mV
for kickback_10mv_mv). The power is drawn from the slicer and latch supply
over four cycles of alternating decisions, at code 0 and at code +127. The
clock load is the charge that the slicer draws from clk in 40 ps around a
rising edge, divided by vdd. latch_glitch_mv is the largest excursion of the
held q or qb when a decision repeats.

The timing, kickback and power figures of ``tb_slicer.sp`` are listed below.

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_hot   ss_cold  ff_cold
=====================================  =======  =======  =======  =======
clk_to_q_ps, clk_to_both_ps            27.1     35.6     31.0     21.0
strongarm_decision_ps                  16.4     21.6     18.0     12.9
latch_ps                               10.7     14.1     13.0     8.1
clk_to_qd_ps                           55.8     77.8     65.2     41.0
clk_to_qd_min_ps                       50.0     66.2     59.5     37.7
clk_to_both_cm045_ps                   28.9     37.8     33.2     22.6
clk_to_both_cm055_ps                   26.0     34.4     29.8     20.2
kickback_mv                            1.01     0.86     1.14     1.32
kickback_10mv_mv                       0.17     0.08     0.16     0.44
slicer_power_uw                        58.1     54.0     47.8     65.3
slicer_power_code127_uw                45.4     40.9     37.2     52.3
clk_load_ff                            2.21     1.90     1.89     2.65
clk_rise_ps                            5.6      7.5      5.7      4.5
latch_glitch_mv                        107      129      57       101
=====================================  =======  =======  =======  =======

The StrongARM decides within 21.6 ps and the latch follows within 14.1 ps at
every corner, inside the 30 ps and 15 ps that the tap-1 loop allows them.
The power at code +127 is lower than at code 0 because that threshold lies
above every input of the deck, so the decisions stop alternating and the
latch no longer switches.

``tb_slicer_dac.sp`` finds the threshold of each code by bisection (12
steps, 0.1 mV), once after a decision 0 and once after a decision 1. The
threshold is the mean of the two and the hysteresis the largest difference.
dac_step_mv is the least-squares slope over the eight codes, dac_step_32_mv
the slope between codes +32 and -32, dac_lsb_mv the threshold of code 1 less
that of code 0, and dac_inl_mv the largest distance from the fitted line. A
trial is unresolved when outp and outn still lie within 0.1 vdd of each
other at its end, about 50 ps after the clock edge. The figures are listed
below.

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_hot   ss_cold  ff_cold
=====================================  =======  =======  =======  =======
offset_mv                              0.00     0.05     0.00     0.00
hysteresis_mv                          2.34     13.8     1.86     2.73
dac_step_mv                            3.01     4.18     3.07     1.89
dac_step_32_mv                         2.86     3.80     2.80     1.88
dac_lsb_mv                             4.46     6.71     4.56     2.61
dac_inl_mv                             21.3     38.6     27.8     8.8
dac_inl_lsb                            7.1      9.2      9.1      4.7
threshold_p1_mv                        4.5      6.8      4.6      2.6
threshold_p8_mv                        26.1     36.3     26.0     16.3
threshold_p32_mv, -threshold_n32_mv    91.5     121.5    89.5     60.1
threshold_p64_mv                       168.7    224.0    165.3    111.3
threshold_p127_mv, -threshold_n127_mv  388.5    543.2    399.5    242.6
search_unresolved (of 192 trials)      0        21       0        0
=====================================  =======  =======  =======  =======

The thresholds of opposite codes are equal and opposite within 0.1 mV, and
the offset is zero within the search resolution, because the decks apply no
mismatch. At ss_hot the threshold of codes +127 and -127 puts one input
about 0.1 V beyond the supply, which no summer output reaches, so those
figures show only that the code covers the input range. The ss_hot
hysteresis comes from these two codes alone. A copy of the deck that prints
every search gave 13.8 mV there and no more than 0.5 mV at the other six
codes. In a bisection the last trials lie close to the threshold, where the
decision is slow, and an unresolved trial is decided by the lower output.

Two figures are not produced by either deck. No deck measures how fast the
DAC bias settles after power-up or after a sign change, and the offset with
mismatch is left to the offset bench, which is not built yet.

3. Design failures
==================

3.1 DAC bias slew-limited and parked
------------------------------------

Each bank bias is a one-fin diode fed with 7.5 uA and held by about 230 fF,
and the idle bank's diode is pulled to vss. After power-up, and after every
sign change, the bias of the newly selected bank charges from zero. It
reaches 90% in about 17 ns and 99% in about 24 ns at ss_hot and ss_cold. The
lane bench's slicer characterisation settles for 8 ns, so its coarse and
fine threshold ramps disagree at the slow corners and the bench stops. In
use, every sign change (a trim near zero, an error level near zero, an eye
scan step across zero) leaves the threshold wrong for about 20 ns. The decks
of section 2 start from the operating point and do not show this.

Open. The fix is a DAC with one bias for both unit banks that is never
parked, with the sign applied in the unit switches.

3.2 DAC step moves with the corner
----------------------------------

The DAC current is injected at the tail, while the input pair's gm moves
with the corner, so the input-referred step moves as well. The blocks bench
measured 1.43 mV a step at tt and 0.61 mV at ff_cold. ``tb_slicer_dac.sp``
gives 3.01 mV at tt, and its step runs from 1.89 mV at ff_cold to 4.18 mV at
ss_hot, a factor of 2.2. The blocks bench reads its thresholds 8 ns after a
supply ramp from 0 V, before the bank bias has settled (section 3.1), while
the deck starts from a settled bias. That may explain why the blocks bench
reads about half the deck's step, but the difference has not been traced.

Open. With the blocks bench's step at ff_cold the model's error level took
code 120 of 127, and an auxiliary slicer with -10 mV of offset would need 16
codes more and reach the end of the range.

3.3 DAC linearity
-----------------

The step is not constant over the range. At tt code 1 gives 4.46 mV, codes 8
and 32 give 3.26 mV and 2.86 mV a code, and code 64 gives 168.7 mV, 21 mV
below the fitted line, while codes 64 to 127 add 3.49 mV a code. The INL is
7.1 steps at tt and 9.1 steps at ss_cold. The eye scan turns level codes
into millivolts with one step and one offset, so it carries this error.

Open. The cause has not been traced.

3.4 Glitch on the held latch output
-----------------------------------

When a decision repeats, the losing StrongARM output droops (to 0.38 V at
ss_hot) before it is reset, and the held-low latch output (qb after a
repeated 1, q after a repeated 0) rises by 129 mV at ss_hot and by 57 to
107 mV at the other corners. The droop likely turns on part of the 6-fin
PMOS on the set input of the NAND that holds that output low. q and qb drive
the far tap-1 pair, so the glitch reaches the other path's summer.

Open. Its effect on the tap-1 current has not been measured.

3.5 No operating point at ss_cold for code -127
-----------------------------------------------

At ss_cold the first run of ``tb_slicer_dac.sp`` found no operating point in
ten trials at the end of the run, at code -127, where one input lies above
the supply ("trouble with node iref"). The deck now puts 10 Gohm from every
node to ground, as the lane bench does, and every figure above comes from
that deck. It moved every threshold at tt, ss_hot and ff_cold by less than
0.7 mV.
