=======================
Bias: design notes
=======================

1. Design
=========

1.1 Regulated reference
-----------------------

The bias cell turns the 20 uA bench reference into vbn, the gate voltage of
5 uA a fin for every nmos_lvt mirror of the lane (about 660 fins). N1, a
4-fin nmos_lvt device, carries iref, but its gate is not tied to its drain.
Its drain (ref) sits under Ncas, a diode-connected cascode whose drain is the
iref pin. The follower Nfollow takes its gate from the iref pin and drives
the node drive, and Rsense returns drive to the gate of N1 (sense). When N1
takes more than iref, the iref pin falls and pulls drive and the gate of N1
down with it, so the loop settles where N1 carries iref exactly, whatever
the follower does. Cref on the iref pin sets the integrator of the loop.

The final vbn is therefore the gate voltage at which N1 carries 5 uA a fin
with its drain at ref. Nfollow and Ncas are nmos_slvt devices at nearly the
same current density (1.25 and 1.43 uA a fin), so ref sits 6 to 11 mV below
drive. This puts the unit current slightly above that of a plain diode,
which runs its drain at its gate voltage. Nsink is a diode at the density
of N1 and sets the follower current to five times iref (100 uA), so the
density of Nfollow follows iref over the corners.

vbn is taken from drive through Rout into C1. Rout and C1 filter the supply
square and the kicks of the load, and the follower gives drive a low
impedance, so a kick on vbn recovers in about 0.25 ns. C1 is 330 fF,
against 200 fF behind the 2 kohm filter of the plain diode, which recovered
in about 1.3 ns and so averaged the kicks better.

The operating point and the loop are given below. The loop figures and
ref minus vbn are from an ac run of the schematic netlist with the loop
broken at Rsense and the testbench load at fixed drains, which is not one
of the benches. The pin voltage and the supply current are from
``make deck-bias CORNER=...`` (section 3).

==================================  ========  ========  ========  ========
Figure                              tt        ss_hot    ss_cold   ff_cold
==================================  ========  ========  ========  ========
Loop crossover (GHz)                2.64      1.78      2.65      3.75
Phase margin (degrees)              83.4      84.2      84.3      82.3
ref minus vbn (mV)                  -8.6      -10.5     -5.9      -7.9
iref pin, iref_v (V)                0.539     0.529     0.606     0.538
vdd current with iref (uA)          125.3     125.4     125.2     125.4
==================================  ========  ========  ========  ========

Note that the iref pin sits about 0.2 V above vbn, so the reference must
deliver 20 uA at up to 0.61 V (ss_cold, 0.665 V supply). The plain diode
held it at vbn. The cell draws 105 uA from vdd besides iref (74 uW at tt),
where the previous cell drew only iref after its start-up.

1.2 Start-up
------------

A timer (40 kohm into 17 fF, followed by three inverters) holds charge high
for 0.45 to 0.8 ns after the supply ramp. While charge is high, Nhold ties
the gate of N1 to replica, the output of Nreplica and Nreplica_sink, which
copy the follower and Nsink at 1/20 of their size. The loop then closes
through this small node instead of C1, so the iref pin and ref reach their
final voltages without the overshoot that a loop through C1 gives from a
standing start. Nbypass shorts Rout in the same time, so Nfollow charges C1
directly.

When charge falls, Nhold and Nbypass open and the gate of N1 follows drive
through Rsense. The replica sits within a few mV of drive, so the loop takes
over close to its own operating point, and the rest settles through the
loop and Rout into C1.

Note that the timer counts from the supply ramp. The lane and the testbench
ramp the supply in 100 ps. A supply ramp of a nanosecond or more has not
been simulated.

1.3 Devices
-----------

The devices and their sizes are listed below.

==================  ==========  ==========  ======================================
Instance            Model       Size        Role
==================  ==========  ==========  ======================================
N1                  nmos_lvt    4 fins      reference, 5 uA a fin
Ncas                nmos_slvt   14 fins     diode cascode, holds ref below vbn
Nfollow             nmos_slvt   80 fins     follower, drives drive
Nsink               nmos_lvt    20 fins     diode at the density of N1, 100 uA
Rsense              R           10k         drive to the gate of N1
Rout, C1            R, C        500, 330f   vbn filter
Cref                C           5f          loop integrator on the iref pin
Nreplica            nmos_slvt   4 fins      1/20 copy of Nfollow
Nreplica_sink       nmos_lvt    1 fin       1/20 copy of Nsink
Nhold               nmos_slvt   2 fins      replica to the gate of N1 at start-up
Nbypass             nmos_slvt   48 fins     shorts Rout at start-up
Rtimer, Ctimer      R, C        40k, 17f    start-up timer
Ntimer1*, Nready_*  n/pmos_lvt  1, 2 fins   timer inverters (ready)
Ncharge_*           n/pmos_lvt  2 fins      inverter (charge, the complement)
==================  ==========  ==========  ======================================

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

From 1 ns on, a 20 mVpp square at 1.5 GHz rides on the supply. The figures
are defined below.

==================  ==========================================================
Figure              Definition
==================  ==========================================================
vbn_final_v         mean of vbn from 14 to 16 ns, three periods of the square
vbn_settle_ns       last time that vbn lies outside 1% of vbn_final_v
vbn_fine_settle_ns  last time that the one-period mean of vbn lies outside
                    0.05% of vbn_final_v
unit_ua             mean current of the unit mirror from 14 to 16 ns
vbn_ripple_mv       vbn peak to peak from 14 to 16 ns
iref_v              mean voltage of the iref pin from 14 to 16 ns
supply_ua           mean vdd current from 14 to 16 ns, iref included
==================  ==========================================================

The slicer's threshold DAC takes its unit current from vbn, and at code
+127 its threshold moves by about 6 mV for each mV of vbn. Code +127 must
come within 1 mV of its final threshold within 2 ns of the supply ramp
(Cinra architecture, section 2, strongarm row), so vbn must stay within
about 0.15 mV, or 0.05%, from 1.9 ns on. The ripple alone is 1.2 to 2.0 mVpp,
so vbn_fine_settle_ns uses the mean of vbn over one period of the supply
square (666.7 ps), centred on each time. One period holds whole periods of
both load kicks, so the mean carries no ripple, and centring keeps a
decaying error from being dated early.

The deck stops with an error when the transient ends before 16 ns (a failed
measure keeps its old value), when vbn ends below 0.1 V, or when vbn leaves
its 1% band in the last nanosecond. ``tests/test_bias_deck.py`` runs the
deck's measurement on known waveforms. With the plain diode the stand-in
gives 7.20 ns and 0.3372 V at tt, against 7.10 ns and 0.337 V in the tt
lane.

3. Results
==========

The figures below are from the schematic, ``make deck-bias CORNER=...`` at
each corner. The previous cell was run in the same testbench
(``python3 -m benches.run_deck benches/tb_bias.sp --corner ...`` with the
netlist of its schematic at commit a1c2307).

================================  =========  =========  =========  =========
Figure                            tt         ss_hot     ss_cold    ff_cold
================================  =========  =========  =========  =========
vbn_settle_ns, previous cell      1.91       1.03       1.21       1.29
vbn_settle_ns                     0.45       0.59       0.61       0.33
vbn_fine_settle_ns, previous      5.94       5.91       7.02       4.08
vbn_fine_settle_ns                0.78       0.94       1.12       0.66
vbn_final_v, previous cell        0.33716    0.34313    0.36821    0.32912
vbn_final_v                       0.33735    0.34356    0.36829    0.32927
unit_ua, previous cell            4.929      4.912      4.882      4.938
unit_ua                           4.942      4.934      4.887      4.952
vbn_ripple_mv, previous cell      1.71       1.58       1.40       2.01
vbn_ripple_mv                     1.57       1.42       1.24       1.79
================================  =========  =========  =========  =========

vbn lies within 0.05% from 1.12 ns on at every corner. The unit current is
0.1 to 0.5% higher than with the previous cell and closer to 5 uA at each
corner, and the ripple is 8 to 12% lower.

At the crossed corners (``python3 -m benches.crossed --only tb_bias``) and
with doubled wire loads (``python3 -m benches.run_deck benches/tb_bias.sp
--corner ... --wire-scale 2``) the testbench gives the figures below. The
previous cell's figures come from the same testbench on its netlist.

======================  ========  ==========  ========  ==============
Run                     1% (ns)   0.05% (ns)  unit_ua   unit_ua,
                                                        previous cell
======================  ========  ==========  ========  ==============
x_ss_cold_rlow          0.42      0.74        4.887     4.882
x_ff_hot_lowv           0.51      0.88        5.039     4.991
x_ff_hot_highv          0.33      1.08        5.043     4.994
x_ss_cold_highv         0.55      1.01        4.889     4.882
ss_hot, wire_scale 2    0.59      1.24        4.934     4.912
ss_cold, wire_scale 2   0.61      1.13        4.887     4.882
======================  ========  ==========  ========  ==============

Note that at ff and 125 C the unit current ends 0.8% above 5 uA, where the
previous cell ended 0.2% below it. There vbn is lowest, the follower runs
at its largest drain voltage, and ref lies 12.8 mV below vbn (tb_bias at
x_ff_hot_lowv with the internal nodes written out).

The lane, the blocks bench and the slicer benches have not been run with
this cell.

4. Design failures
==================

4.1 Slow start of vbn
---------------------

With the plain diode, vbn reached 1% of its final value 7.1 ns after the
supply ramp in the tt lane and about 8.7 ns at ss_hot. The charge is limited
to iref (20 uA) and the approach to (1/gm + R) x C, about 1.27 ns at tt. The
660 gate fins add only about 27 fF to the 200 fF of the filter, so the
filter capacitor sets the time. A start-up that charged vbn from a copy of
iref was added (sections 4.2 to 4.6), and later replaced (section 4.7).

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

With the enable switch in the source of the copy device, its drop (about
20 mV) cut the copy current, and the copy settled 3% low at tt and 6% low
at ss_hot. The switch was moved into the drain.

4.4 Dip at the hand-over
------------------------

With one switch in the PMOS output and another in series with the fast
diode, the diode kept sinking after the PMOS source had stopped, and vbn
fell by 4 to 5 mV when ready rose. A single switch between the fast node and
vbn replaced both.

4.5 Leakage of the connecting switch
------------------------------------

An 8 to 32-fin nmos_slvt connecting switch leaked from vbn into the
discharged fast node at 125 C, which lowered the unit current by 0.5% at
ss_hot and by 1.1% at ff, 0.735 V and 125 C (operating point of the
stand-in load). A 64-fin nmos_lvt switch lowered it by 0.4% there and by
0.05% at ss_hot.

4.6 Copy accuracy over the corners
----------------------------------

The PMOS mirror of the copy worked at a drain voltage of vdd minus its own
gate voltage on one side and vdd minus vbn on the other. The difference
follows the supply and the process, so with a 32:32 ratio the copy settled
from 1.8% low (ss_cold) to 0.5% high (ff_cold). A ratio of 37:34 centred it
between -0.4% (ss_cold) and +2.2% (ff_cold), and +3.4% at ff, 0.665 V and
125 C. A corner whose copy lies outside 1% finished through the filter
path.

4.7 Slow tail after the copy hand-over
--------------------------------------

With the copy start-up, vbn came within 1% by 1.9 ns, but its one-period
mean came within 0.05% only at 4.1 to 7.0 ns (section 3). Runs of tb_bias on
the netlist of that schematic, with its internal nodes written out, showed
the cause. At tt the copy held vbn 1.2 to 1.9% above its final value until
ready rose at 1.31 ns. The error then decayed with about 1.5 ns, the 1/gm of
the diode (3.5 kohm) and the 2 kohm filter with its switch into C1 and the
load. At ss_cold ready rose only at 1.69 ns, with vbn 0.6% low, and the
error decayed with about 2.1 ns. ready rose within 0.1 ns and the final
value matched the plain diode's, so neither the timer's ramp nor leakage
set the tail. Any residual of the copy thus needed about three of these
time constants, and its spread over the corners (section 4.6) could not be
held to 0.05%. The cell now settles through the regulated loop of section
1.1 instead.

4.8 Regulated output without a filter
-------------------------------------

The loop of section 1.1 was first built with the follower driving C1
(200 fF) directly. In tb_bias at tt, on a netlist of that variant written
by hand, the mean settled within 0.05% by 1.08 ns, but the ripple was
2.91 mVpp against 1.71. With the load kicks alone it was 2.20 mVpp. The
follower returned vbn to its level within about 60 ps, so each kick showed
on both sides of the mean. The supply square alone gave 1.19 mVpp, through
the gate-drain capacitance of the follower into the iref pin and through
its output conductance. Rout now separates the follower from C1, and C1 is
330 fF.

4.9 Hand-over to the plain diode
--------------------------------

A start-up that ran the same loop and then reconnected N1 as a diode behind
the 2 kohm filter settled within 0.05% only at 4.7 ns at tt (a netlist
written by hand, in tb_bias). A stiff vbn holds the load kicks at its level,
so the instant at which the loop lets go freezes an error of up to half a
kick step (about 0.8 mV). Turning the follower off also kicked the iref pin.
Both errors then decayed with the 1.3 ns of the plain diode. The loop was
therefore kept in operation.

4.10 Filter on the follower drain
---------------------------------

To keep the supply square out, the follower drain was next fed through
1 kohm with 300 fF to vss, bypassed during start-up. The follower's
gate-source voltage depends on its drain voltage, and after the bypass
opened the drain recovered over about 1 ns, so the operating point of the
loop moved with it. The mean settled within 0.05% at 1.4 to 2.2 ns at
ss_hot, depending on the filter and the bypass timing, and the ripple at
ff_cold came within 0.02 mVpp of the previous cell's (netlists written by
hand, in tb_bias). Rout after the follower filters the square without this
drift, and the follower drain is on vdd.

4.11 Diode connection during start-up
-------------------------------------

During start-up N1 was then connected as a diode, so that the loop took over
from a settled reference. In operation the loop holds ref 6 to 11 mV below
the gate of N1 (section 1.1), so at the hand-over ref and the iref pin had
to move by that much, which the integrator of the loop can only do with an
error on vbn. The mean settled within 0.05% at 1.3 to 2.0 ns at the slow
corners, depending on the other sizes (netlists written by hand, in
tb_bias). The replica of section 1.2
gives N1 the loop's own gate voltage during start-up instead.
