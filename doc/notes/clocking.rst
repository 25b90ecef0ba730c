=============================
Clocking: design notes
=============================

1. Design
=========

1.1 Clock receivers (clkbuf)
----------------------------

Each side of the bench clocks is AC coupled through 10 fF into an
inverter whose input is biased through 30 kohm at vtrip, the trip point of a
shorted replica inverter of the same n to p ratio. The first inverter
therefore switches at the middle of the coupled swing at every corner, and
the duty cycle needs no loop. Weak cross-coupled inverters (1 fin) tie the
two first-stage outputs of a pair together, and a 12-fin inverter drives
each output. All devices are SLVT. cq and cqb carry a 5 fF dummy capacitor
because ci and cib also drive the slicers and the divider, and without it Q
arrives 4 ps late against I. vbn is not used.

The coupling nodes settle with a time constant of about 0.3 ns. A bench
clock that starts at its low level gives a duty-cycle error that is below
1 mV at the inverter input after 1.7 ns at tt, so benches must run at least
2 ns before they measure.

The devices and their sizes are listed below.

==================  ==============  ==========  ======================================
Instance            Model           Size        Role
==================  ==============  ==========  ======================================
CIP, CIN, CQP, CQN  capacitor       10 fF       coupling, 0.9 of the swing at the gate
RIP, RIN, RQP, RQN  resistor        30 kohm     bias to vtrip
NPREP, NNREP        p/nmos_slvt     1 fin       replica, 10 uA at tt
CREP                capacitor       20 fF       holds vtrip
N*P1, N*N1          p/nmos_slvt     3 fins      first stage
N*XP, N*XN          p/nmos_slvt     1 fin       cross coupling of the first stages
N*P2, N*N2          p/nmos_slvt     12 fins     drivers into about 10 fF
CQD, CQBD           capacitor       5 fF        dummy load on cq and cqb
==================  ==============  ==========  ======================================

1.2 Phase interpolator (pi)
---------------------------

The interpolator has three parts. Two shaping buffers turn the CMOS clocks
into slow, near-sine differential signals and select their sign. Each has a
positive pair and a negative pair (drains swapped) on ci/cib (cq/cqb), a
40 uA tail from vbn that a sign switch steers to one of the two pairs, 6 kohm
loads with 6 fF, and a second RC pole of 5 kohm and 6 fF. The interpolating
core is one pair on the I signal and one on the Q signal into shared 2.5
kohm loads. Sixteen units of 5 uA (one nmos_lvt fin each) are split between
the two tails: one fixed unit and binary cells of 1, 2, 4 and 8 units, each
steered by one nmos_slvt fin a unit to the I tail or the Q tail. The output
receiver is the clkbuf circuit again, with 5 fF coupling, 50 kohm bias,
2, 3 and 6-fin inverters and the cross coupling after the second stage.

The static decoder (RVT, 1 fin) forms the sign of I as code[5] XOR code[4]
with an AOI22, takes the sign of Q as code[5], and sends a binary cell to the
end phase when its bit differs from code[4]. The fixed unit always sits on
the start phase, so the start phase carries 16 - k units and the end phase
k units, where k is code[3:0]. The devices and their sizes are listed below.

======================  ==============  ==========  ==================================
Instance                Model           Size        Role
======================  ==============  ==========  ==================================
NB*, NPX*, NNX*, NC*    p/nmos_rvt      1 fin       code inverters, AOI22 XOR gates
RIP, RIN, RQP, RQN      resistor        6 kohm      buffer loads, 240 mV at 40 uA
CIP, CIN, CQP, CQN      capacitor       6 fF        first pole, 36 ps
RF*, CF*                R and C         5k, 6 fF    second pole, 30 ps
N*P1, N*P2, N*N1, N*N2  nmos_lvt        4 fins      positive and negative buffer pairs
N*SP, N*SN              nmos_slvt       4 fins      sign switches
NIT, NQT                nmos_lvt        8 fins      buffer tails, 40 uA
ROP, RON                resistor        2.5 kohm    core loads, 200 mV at 80 uA
NCI*, NCQ*              nmos_slvt       8 fins      interpolating pairs
NWF, NW0 to NW3         nmos_lvt        1 to 8      weight cells, 5 uA a fin
NS*I, NS*Q              nmos_slvt       1 to 8      weight steering, 1 fin a unit
COP, CON, RXP, RXN      C and R         5f, 50k     output coupling and bias
NPREP, NNREP, CREP      p/nmos_slvt     1 fin       replica, 20 fF on vtrip
NPO*1, NPO*2, NPO*3     p/nmos_slvt     2, 3, 6     output inverters into 3 fF
NPOX*, NNOX*            p/nmos_slvt     1 fin       cross coupling of the second stages
======================  ==============  ==========  ==================================

The code mapping is given below.

===========  ===========  =====================  ===================  ======  ======
code[5:4]    Quadrant     Start phase (16 - k)   End phase (k)        I sign  Q sign
===========  ===========  =====================  ===================  ======  ======
0            0 to 90      I                      Q                    \+      \+
1            90 to 180    Q                      IB                   \-      \+
2            180 to 270   IB                     QB                   \-      \-
3            270 to 360   QB                     I                    \+      \-
===========  ===========  =====================  ===================  ======  ======

The quadrant select depends on the sign of Q. Exchanging Q and QB, by
swapping the gates of the Q sign switches (NQSP, NQSN), turns every step
backwards: the sweep then reads pi_reversals = 64 and pi_steps_per_ui = 0
(tt, schematic).

2. Testbenches
==============

``benches/tb_clkbuf.sp`` (``python3 -m benches.run_deck benches/tb_clkbuf.sp
--corner CORNER``) drives clkbuf from the bench clocks (0.40 to 0.70 V per
side, 30 ps edges, 50 ohm a side, Q lagging by 90 degrees) and loads ci and
cib with 8 fF (two slicer clocks, the divider and the deserialisers), cq and
cqb with 3 fF, every port with 1 fF x wire_scale, and all four outputs with
the real pi at code 0. It measures over one period after 3 ns.

``python3 -m benches.pi_sweep [--corner CORNER] [--wire-scale W]`` drives
bias, clkbuf and pi in one transient with the same loads and ck and ckb at
2 fF + 1 fF x wire_scale. After 2 ns at code 0, the codes are stepped
0 to 63, four periods each. The phase of a code is the circular mean of the
ck rising edges in its third and fourth period, each against the latest ci
rising edge, in degrees of the 6 GHz clock. A step is the phase difference
to the next code wrapped into plus or minus 180 degrees, including the step
from code 63 back to code 0. pi_steps_per_ui is the number of forward steps
divided by 2 UI, pi_reversals the number of backward steps, and pi_inl_deg
half the peak-to-peak deviation from a line whose slope is the turn's mean
step. The phase of every code goes to ``phases.txt`` in the run folder. The
ck edge of the third period lies within 0.26 degrees of that of the fourth
(tt, schematic), so four periods a code are enough.

3. Results
==========

The figures below are from the schematic, ``benches/tb_clkbuf.sp`` and
``benches/pi_sweep.py`` at wire_scale 1.

================================  =========  =========  =========  =========
Figure                            tt         ss_hot     ss_cold    ff_cold
================================  =========  =========  =========  =========
ci duty cycle (%)                 49.88      49.81      49.93      49.93
cq duty cycle (%)                 49.88      49.73      49.89      49.94
ci rise to cib fall (ps)          -0.20      -0.34      -0.14      -0.11
cib rise from ci + T/2 (ps)       0.00       0.02       0.02       0.00
I to Q phase (deg)                90.00      91.75      91.41      89.18
input to ci delay (ps)            24.7       30.7       27.8       20.2
ci rise / fall 20-80% (ps)        11.6/10.0  17.4/14.0  13.1/11.3  8.3/7.5
clkbuf power (mW)                 0.177      0.160      0.142      0.210
pi_steps_per_ui                   32         32         32         32
pi_reversals                      0          0          0          0
pi_inl_deg                        4.78       5.02       6.36       3.35
smallest step (deg)               3.53       3.23       2.93       4.31
largest step (deg)                8.13       10.41      10.55      7.13
code 0 phase after ci (ps)        78.1       99.4       91.1       61.6
worst ck rise to ckb fall (ps)    -0.53      -1.36      -0.54      -0.29
pi power (mW)                     0.175      0.157      0.140      0.205
sweep CPU time (s)                134        124        113        117
================================  =========  =========  =========  =========

clkbuf and pi together take 0.35 mW at tt, which leaves about 3 mW
of the clock distribution budget for the divider. The I to Q phase moves at
the slow and fast corners because the dummy capacitor on cq scales with
cscale while the transistor loads it stands for do not. A wire_scale 2 run
has not been made.

4. Design failures
==================

4.1 I to Q phase of 82 degrees
------------------------------

The first clkbuf gave 81.9 degrees from ci to cq at tt. ci and cib carry
9.6 fF against 4.6 fF on cq and cqb, so the I drivers were 4 ps slower. A
5 fF dummy capacitor on cq and cqb restored 90.0 degrees. A dummy of MOS
gates (40 and 60 fins a side) was also tried, but it spread the phase over
86.5 to 92.7 degrees across corners against the bench loads, so the
capacitor stayed.

4.2 Slow interpolator output receiver
-------------------------------------

The first pi had its cross-coupled inverters on the outputs of the first
stage. The first stage sees only about plus or minus 70 mV around its trip
point and had to overpower the latch, which took 46 ps, and the code 0 delay
was 80 ps. With the cross coupling moved behind the second stage the delay
fell to 53 ps with the same ck to ckb alignment.

4.3 Interpolation error at the fast corner
------------------------------------------

With a single RC pole (6 kohm, 8 fF) in the shaping buffers the turn was
monotonic at every corner with an INL of 4.5 degrees at tt but 9.3 degrees
at ff_cold, where the smallest step was 2.8 degrees. The edges at ff_cold
were fast compared with the 41.7 ps between I and Q, so the weighted sum
crossed near one input or the other and the phase jumped in the middle of a
quadrant (steps of 3 degrees at the quadrant ends and 11 degrees in the
middle). A second pole of 5 kohm and 6 fF, with the first capacitor reduced
to 6 fF, brought the worst INL over the corners to 6.4 degrees (ss_cold),
at the cost of 25 ps more delay at tt.

4.4 Quadrature errors in short development runs
------------------------------------------------

Runs that jumped from code 0 to 16, 32 and 48 showed quadrant spans of 86
to 98 degrees. Each jump reverses the sign of a buffer, and the output
coupling capacitors had not settled after two periods. Held for eight
periods the spans were 89.6 to 90.5 degrees. The sweep steps the codes in
order, so each step moves the output by about 6 degrees only.

4.5 Negative fall time in tb_clkbuf
-----------------------------------

The fall time of cq first read -157 ps, because the 80% and the 20%
crossings were both searched from 3 ns and found different edges. The 20%
search now starts at the 80% crossing.
