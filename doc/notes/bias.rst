=======================
Bias: design notes
=======================

1. Design
=========

The bias cell turns the 20 uA bench reference into vbn, the gate voltage of
5 uA a fin for every nmos_lvt mirror of the lane (about 660 fins). N1 is a
4-fin nmos_lvt diode, and vbn is taken from it through 2 kohm with 200 fF on
vbn, which filters the tail and DAC kicks. In operation this path is the
whole cell, so the final vbn and every mirror current are those of the plain
diode.

The start-up charges vbn from a copy of the reference while the filter
resistor is open. At power-up a timer (100 kohm into 17 fF, followed by three
inverters) holds ready low and charge high for about 1.3 ns at tt (0.9 to
1.7 ns over the corners). During that time:

* Nfilter is off, so no filter current is drawn from N1 and the diode node
  reaches its final voltage within about 0.2 ns.
* Ncopy, a copy of N1, feeds the PMOS mirror Npcopy and Npfast, which drives
  about 9 x iref into Nfast, a diode of the same density as N1.
* Nconnect joins the node of Nfast (fast) to vbn, so vbn is charged by up to
  185 uA and settles on the voltage of Nfast.

When ready rises, Nfilter closes the filter path, Nconnect opens, Nppark
turns the PMOS mirror off and Ncopy_en cuts the copy current. The remaining
difference between the copy and the diode (between -0.4% and +2.2% of vbn
over the corners) then settles through the filter as before. Only one switch
(Nconnect) stands between the copy and vbn, so the source and the sink of
the copy leave vbn at the same instant. After ready rises the start-up draws
only leakage from vdd (18 nA at tt, 0.35 uA at ss_hot and 0.72 uA at ff,
0.735 V and 125 C).

The devices and their sizes are listed below.

==================  ==========  ==========  ===================================
Instance            Model       Size        Role
==================  ==========  ==========  ===================================
N1                  nmos_lvt    4 fins      reference diode, 5 uA a fin
R1, C1              R, C        2k, 200f    vbn filter
Nfilter             nmos_slvt   8 fins      filter switch, open during start-up
Rtimer, Ctimer      R, C        100k, 17f   start-up timer
Ntimer1*, Nready_*  n/pmos_lvt  1, 2 fins   timer inverters (ready)
Ncharge_*           n/pmos_lvt  2 fins      inverter (charge, the complement)
Ncopy               nmos_lvt    4 fins      copy of N1, carries iref
Ncopy_en            nmos_slvt   8 fins      copy enable, in the drain
Npcopy, Npfast      pmos_lvt    4, 37 fins  mirror into the fast diode
Nppark              pmos_lvt    1 fin       parks the mirror off
Nfast               nmos_lvt    34 fins     fast diode at the density of N1
Nconnect            nmos_lvt    64 fins     joins fast to vbn during start-up
==================  ==========  ==========  ===================================

Note that the timer counts from the supply ramp. The lane and the testbench
ramp the supply in 100 ps. A supply ramp of a nanosecond or more has not
been simulated.

2. Testbench
============

``benches/tb_bias.sp`` (``make deck-bias CORNER=...``) ramps the supply and
iref from zero in 100 ps, as the lane does, and loads vbn with a stand-in of
the lane's 660 fins and 1 fF x wire_scale of wire. The load groups are listed
below.

==========================  ========  ==========================================
Group                       Fins      Drain
==========================  ========  ==========================================
CTLE, termination, slicers  216       0.2 V
summer and pi tails         72        0.15 to 0.30 V square at 6 GHz
summer tap DACs             3 x 124   in series, top at 0.15 to 0.30 V, 3 GHz
unit mirror                 1         0.3 V, gives unit_ua
==========================  ========  ==========================================

From 1 ns on, a 20 mVpp square at 1.5 GHz rides on the supply. vbn_final_v
is the mean of vbn from 15 to 16 ns, vbn_settle_ns the last time that vbn
lies outside 1% of it, and vbn_ripple_mv the peak-to-peak vbn from 14 to
16 ns. The deck stops with an error when vbn leaves its band in the last
nanosecond. With the plain diode the stand-in gives 7.20 ns and 0.3372 V at
tt, against 7.10 ns and 0.337 V in the tt lane.

3. Results
==========

The figures below are from the schematic, ``benches/tb_bias.sp`` run with
``python3 -m benches.run_deck`` at each corner, for the plain diode of the
previous design and for the cell with its start-up.

================================  =========  =========  =========  =========
Figure                            tt         ss_hot     ss_cold    ff_cold
================================  =========  =========  =========  =========
vbn_settle_ns, plain diode        7.20       9.54       8.54       5.54
vbn_settle_ns, with start-up      1.90       1.03       1.21       1.29
vbn_final_v, plain diode          0.33716    0.34318    0.36817    0.32911
vbn_final_v, with start-up        0.33717    0.34314    0.36821    0.32912
unit_ua, plain diode              4.929      4.914      4.879      4.937
unit_ua, with start-up            4.929      4.912      4.882      4.939
vbn_ripple_mv, plain diode        1.70       1.71       1.43       1.97
vbn_ripple_mv, with start-up      1.71       1.58       1.40       2.01
================================  =========  =========  =========  =========

The final vbn moves by at most 0.05 mV and the unit current by at most 0.07%
at these corners. The ripple is set by the 200 fF, which the start-up leaves
in place. At tt the copy ends 1.9% above the final vbn, so the last step is
taken by the filter path, which is why tt settles later than the other
corners.

A lane deck (``lane_deck`` of ``benches/lane.py`` with every block, bench
clocks and PRBS7 through the channel, CTLE code 8 and every other code at 0,
5.5 ns at a 2 ps maximum step) gave vbn within 1% at 1.28 ns at tt and
1.02 ns at ss_hot, with a final 0.3375 V and 0.3435 V and 0.30 and 0.25 mV
peak to peak in the last nanosecond. With the plain diode the lane took
7.10 ns at tt and about 8.7 ns at ss_hot (Lane integration notes, section 7).

At the crossed corners of ``make crossed`` the same testbench gives 1.60 to
3.95 ns, against 6.2 to 8.5 ns with the plain diode. The slowest is ff at
0.665 V and 125 C, where the copy ends 3.4% high (section 4.6) and the unit
current is 0.4% below that of the plain diode.

4. Design failures
==================

4.1 Slow start of vbn
---------------------

With the plain diode, vbn reached 1% of its final value 7.1 ns after the
supply ramp in the tt lane and about 8.7 ns at ss_hot. The charge is limited
to iref (20 uA) and the approach to (1/gm + R) x C, about 1.27 ns at tt. The
660 gate fins add only about 27 fF to the 200 fF of the filter, so the
filter capacitor sets the time. The start-up of section 1 was added.

4.2 Injector stopped by a comparator
------------------------------------

The first start-up pushed current into vbn from an NMOS follower whose gate
came from a comparator of vbn against the diode node. Through 2 kohm the
diode node leads vbn by only about 0.36 of the remaining error, and the
comparator's systematic offset from its drain voltages was about 5% of its
current, so the injector faded at 92 to 96% of the final value. Settling
took 2.5 to 4.1 ns. A two-stage comparator with a PMOS injector overshot by
6% at tt. The filter path was then opened during start-up, which leaves the
diode node at its final voltage, and vbn was charged from a copy.

4.3 Copy enable in the source
-----------------------------

With the enable switch in the source of Ncopy, its drop (about 20 mV) cut
the copy current, and the copy settled 3% low at tt and 6% low at ss_hot. The
switch was moved into the drain.

4.4 Dip at the hand-over
------------------------

With one switch in the PMOS output and another in series with the fast
diode, the diode kept sinking after the PMOS source had stopped, and vbn
fell by 4 to 5 mV when ready rose. A single switch (Nconnect) between the
fast node and vbn replaced both.

4.5 Leakage of the connecting switch
------------------------------------

An 8 to 32-fin nmos_slvt Nconnect leaked from vbn into the discharged fast
node at 125 C, which lowered the unit current by 0.5% at ss_hot and by 1.1%
at ff, 0.735 V and 125 C (operating point of the stand-in load). A 64-fin
nmos_lvt switch lowers it by 0.4% there and by 0.05% at ss_hot.

4.6 Copy accuracy over the corners
----------------------------------

Npcopy works at a drain voltage of vdd minus its own gate voltage and Npfast
at vdd minus vbn. The difference follows the supply and the process, so with
a 32:32 ratio the copy settled from 1.8% low (ss_cold) to 0.5% high
(ff_cold). The ratio of 37:34 centres it between -0.4% (ss_cold) and +2.2%
(ff_cold), and to +3.4% at ff, 0.665 V and 125 C. The spread remains, and a
corner whose copy lies outside 1% finishes through the filter path with its
1.27 ns time constant. A lower ratio would help the fast and hot cases at the
cost of ss_cold, and pmos_slvt or stacked mirror devices widened the spread.
