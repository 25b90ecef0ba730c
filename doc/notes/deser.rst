Deserialiser and divider
========================

1. Design
---------

Each path has one ``deser`` cell. It retimes the data bit ``d`` and the
auxiliary bit ``a`` on the 6 GHz quadrature clocks until both leave on the
rising edge of the cell's own ``cq``, and then collects four bits of each on
the divided clocks. The ``divider`` makes ``ck3g`` and ``ck1g5`` from I for
both paths. Every storage element is an 11-device true single-phase clock
flip-flop (``deser_dff``, ``divider_dff``) with SLVT devices. Its dynamic
nodes hold for the 333 ps low phase of ``ck1g5`` with a few tens of millivolts
of leakage droop at ss_hot.

The cell's clock pins are named as the path sees them, so ``ci`` is always the
path's own sampling clock. The odd path is connected with ``ci`` and ``cib``
swapped and ``cq`` and ``cqb`` swapped, while ``ck3g`` and ``ck1g5`` always
follow rising edges of I. The last 6 GHz stage therefore launches on the cell's
``cq``, which is a quarter period away from I in both paths (Q for the even
path, QB for the odd one). An IB stage at that place would suit the even path
alone, since in the odd cell it becomes I and races the divided clocks.

The stages are listed below for the even path, with clock edges in ps after the
rising edge of ``ci`` on which the data bit is decided (T = 166.7 ps).

=====  ================  ==============================  ====================
Stage  Clock             Edge (ps)                       Input
=====  ================  ==============================  ====================
D1     ``ci``            166.7                           ``d``
D2     ``cib``           250                             D1
D3     ``cq``            375                             D2
E      sel clock         83.3, 125, 166.7, 208.3         ``a``
                         (sel 2, 3, 0, 1)
F1     ``cq``            208.3                           E, used for sel 2, 3
F2     ``cqb``           291.7                           F1 (sel 2, 3) or E
F3     ``cq``            375                             F2
A2     ``ck3g`` rise     I edges p0, p2                  D3 or F3
A1     ``ck1g5`` rise    I edge p1                       D3 or F3
A0     ``ck1g5`` rise    I edge p1                       A2
O3-O0  ``ck1g5`` fall    I edge p3                       D3/F3, A2, A1, A0
=====  ================  ==============================  ====================

D3 and F3 drive the divided-clock stages through two inverters. The inverter
that makes ``ck1g5b`` for the output stages has 6 fins, so O3 samples within a
few ps of A2 and A1. Each 6 GHz transfer is 83 or 125 ps long. The sel clock
is chosen by two levels of transmission gates from ``sel[1:0]`` and buffered
by two inverters, and ``sel[1]`` also chooses between F1 and E at the input of
F2.

The cell holds 34 devices and 21 flip-flops, 265 transistors in all. The
divider holds 16 devices and 3 flip-flops, 49 transistors.

2. Divider
----------

``rstb`` is taken by a flip-flop on the rising edge of ``cib``, so the counter
leaves reset half a period before its next counting edge. The counter holds
``ck3g`` and ``ck1g5`` low in reset. ``ck3g`` rises on the first rising edge of
``ci`` after the ``cib`` edge that takes ``rstb`` high and toggles on every
rising edge of ``ci`` after that. ``ck1g5`` toggles on each rising edge of
``ci`` on which ``ck3g`` falls, so it rises on the second and first falls on
the fourth. Both outputs come from one flip-flop delay and one inverter after
the same ``ci`` edge. Within the 1.5 GHz cycle these edges are called p0 to p3,
with ``ck3g`` rising on p0 and p2, ``ck1g5`` rising on p1 and falling on p3.

3. Bit order, latency and sel
-----------------------------

A word is presented on the falling edge of ``ck1g5`` that follows I edge k.
Its ``word[j]`` is the data bit decided on I edge k-6+j for the even path, and
on the IB edge that follows I edge k-6+j for the odd path, so ``word[0]`` is
the oldest and the odd word holds the bits that follow the even ones. ``err[j]``
is the auxiliary bit paired with ``word[j]``.

The latency from the deciding edge is shown below for the even path at tt
(``benches/tb_deser.sp``, schematic). The odd path has T/2 less from its own
deciding edge on IB.

=================================================  ==========================
Interval                                           Latency at tt
=================================================  ==========================
decision to the ``ck1g5`` fall presenting word[3]  3T + 22 ps = 522 ps
decision to the word[3] output                     555 ps
decision to the word[0] output                     6T + 55 ps = 1055 ps
=================================================  ==========================

An auxiliary bit that changes at time t_a after the path's own ``ci`` edge is
retimed on the quadrature edge nearest to t_a + T/2, which is the edge
farthest from its decision. In the cell's own clock names the rule is given in
the table below. For the odd path t_a is counted from the rising edge of IB,
so a logic that names the edges of the lane (0 = I, 1 = Q, 2 = IB, 3 = QB)
drives the odd cell with that code XOR 2.

==========================  ========  ==================
t_a after own ``ci`` (ps)   sel       retiming edge
==========================  ========  ==================
-20.8 to 20.8               2         ``cib``
20.8 to 62.5                3         ``cqb``
62.5 to 104.2               0         ``ci`` (next)
104.2 to 145.8              1         ``cq`` (next)
==========================  ========  ==================

An auxiliary bit pairs with the data bit decided on the same ``ci`` edge when
t_a lies from -20.8 to 145.8 ps, which is the span of the table. With D from
40 to 85 ps, auxiliary clock phases from about -61 to +61 ps around the data
sampling edge always pair with that data bit, so the scan of a data eye never
crosses a pairing boundary. Outside that span the pairing moves by whole
bits. A change of sel can spoil the auxiliary bits of the word in flight, so
the logic should discard the first word after a change.

4. Results
----------

The figures below are from the schematic, ``benches/tb_deser.sp`` (both paths
on one divider) and ``benches/tb_divider.sp`` (the divider loaded by both
deserialisers), run with ``python3 -m benches.run_deck`` at each corner. The
pattern check compares 84 data bits and 68 auxiliary bits of each path with
the bits sent, with the auxiliary bit at 50 ps (sel 3) for 36 bits and at eight
phases within 4 ps of the sel boundaries. ``d`` settles 44 to 64 ps after its
edge at tt and ff_cold and 45 to 86 ps at the slow corners. Margins are the
edge slack at each stage less the flip-flop's own setup or hold time, which the
bench measures at the same corner on lone copies.

====================================  =======  =======  =======  =======
Figure                                tt       ss_hot   ss_cold  ff_cold
====================================  =======  =======  =======  =======
deser_errors (of 304 bits)            0        0        0        0
setup_margin_ps (worst stage)         33.0     30.7     32.1     34.6
hold_margin_ps (worst stage)          29.9     26.9     30.2     32.2
deser_latency_ck_ps (word[3])         522      528      524      518
deser_latency_ps (word[3])            555      573      563      543
flop_setup_ps / flop_hold_ps          5.6/5.2  6.8/6.8  6.0/4.6  4.7/3.7
deser_power_uw (even path)            37.4     35.1     30.1     43.7
divider_ok                            1        1        1        1
ck1g5_fall_edge (I edges)             4        4        4        4
ck1g5_fall_ps (after rstb rises)      645      648      646      643
divider_delay_max_ps                  27.1     35.6     30.0     21.5
divider_power_uw                      15.6     13.9     12.5     18.8
====================================  =======  =======  =======  =======

The setup and hold margin of each stage, the worse of both paths and of the
data and auxiliary streams, is given below in ps.

=====  =========  =========  =========  =========
Stage  tt         ss_hot     ss_cold    ff_cold
=====  =========  =========  =========  =========
E      68/52      69/48      68/52      67/56
D1     97/39      74/38      76/40      99/39
D2     62/89      55/90      59/91      66/88
D3     104/46     98/48      101/48     108/46
F1     50/58      38/64      45/62      57/55
F2     46/64      35/71      41/68      54/59
F3     62/88      56/89      60/90      66/88
A2     33/35      31/32      32/35      35/37
A1     36/32      34/29      35/32      37/34
O3     38/30      36/27      37/30      39/32
A0     145/173    138/174    142/176    150/172
O2     146/170    139/171    143/172    151/169
O1-O0  312/338    304/340    309/341    317/337
=====  =========  =========  =========  =========

The tightest stages at every corner are those that sample the handed-over bit
on the divided clocks (A2, A1 and O3), as expected from their quarter period
spacing. With doubled wire loads at tt (``--wire-scale 2``) the pattern check
still passes and the worst margins are 28.9 ps of setup and 29.9 ps of hold.
At tt the deserialiser uses 37 uW of its 500 uW budget. The switching of its
clock input gates is drawn from the clock drivers and is not in that figure.

5. Design failures
------------------

The first and last were met in simulation of the cells. The second and third
were found in the timing plan before the cell was drawn, and the fourth from a
characterisation of the flip-flop alone.

Operating point of the flip-flops
  A transient that started from an operating point failed with NaN node
  voltages, because the dynamic nodes of the flip-flops have no DC path. Every
  bench ramps its supplies from 0 V over 100 ps, which gives a trivial
  starting point.

IB stage in a shared cell
  The first plan put an IB stage last, as the design review asks for the even
  path. In the odd cell, where ``cib`` is I, that stage would launch on the
  same edge that clocks the divider, which is the race it was meant to remove. The
  hand-over now launches on the cell's ``cq``, a quarter period from I in both
  paths, and the bench runs both paths on one divider.

Path-clock retiming of the auxiliary bit
  Retiming the auxiliary bit on ``ci`` after its sel stage would leave about a
  flip-flop delay of hold for sel 0 (same edge) and too little setup for sel 3.
  Choosing between ``ci`` and ``cib`` fixed the margins but put the pairing
  boundary 19 ps after the data sampling edge for D of 85 ps, inside the eye
  that the scan measures. The quadrature chain (``cq`` for sel 2 and 3, then ``cqb`` and
  ``cq``) keeps every transfer at 83 or 125 ps and centres the pairing span on
  the data edge.

LVT flip-flops at ss_hot
  The LVT flip-flop alone had a clock-to-output delay of 41 ps and a setup time
  of 14 ps at ss_hot. With about 12 ps of sel multiplexer that leaves about
  15 ps of setup on the 83 ps transfer from the sel stage to F1 for sel 3.
  SLVT devices, with two fins on the input pull-up and the output latch
  pull-up, bring the delay to about 31 ps, and F1 keeps 38 ps at ss_hot.

Late sampling of the newest bit
  O3 samples the handed-over bit on ``ck1g5b``, which a 3-fin inverter made
  about 8 ps later than ``ck1g5``. At tt it kept 28 ps of hold on the even
  path against 33 ps for A2 and A1. Two 1-fin inverters in its data input
  balanced it at tt, but with doubled wire loads they slowed more than the
  clock and its setup on the odd path fell to 19.8 ps. The inverters were
  removed and the ``ck1g5b`` inverter was made 6 fins wide instead.

6. Word output delays
---------------------

The logic's timing constraints take the delay of the word outputs from the
falling edge of ``ck1g5``. It is measured by ``make word-delays`` on the
circuit of ``benches/tb_deser.sp`` (schematic, both paths on one divider, with
the deck's output and wire loads) over the 16.3 ns transient, which carries 87
data and 87 auxiliary bits a path. Every crossing of ``word_e``, ``err_e``,
``word_o`` and ``err_o`` at half vdd after the divider leaves reset is timed
from the preceding fall of ``ck1g5`` at half vdd. The run fails when an output
never toggles or changes outside the cycle of a falling edge. Before reset is
released the divider gives one pulse on ``ck1g5`` during power-up, and the
outputs settle with it, so those edges are left out.

The figures below are from ``make word-delays`` on the cells and deck of
commit 179158f, which are unchanged at commit ab60d6d, with the CPU time of
each corner's ngspice run. The whole run took 470 CPU s.

=======  =========  ===========  ===========  ======
Corner   Crossings  Minimum, ps  Maximum, ps  CPU s
=======  =========  ===========  ===========  ======
ss_hot   196        38.3         43.2         140
ss_cold  192        32.9         37.7         164
ff_cold  192        21.1         25.0         165
=======  =========  ===========  ===========  ======

The bounds over the three corners, rounded outward to 0.1 ps, are 21.1 ps and
43.2 ps, and ``flow/word_delays.tcl`` sets them as ``word_delay_min_ps`` and
``word_delay_max_ps``. The latest crossing at every corner is an error bit of
the even path, and the earliest a word bit of either path.

7. Pairing at every interpolator code
-------------------------------------

The blocks bench (``make blocks``) checks at each corner that every auxiliary
bit reaches the logic beside its own data bit at all 64 interpolator codes,
each with the sel and error-stream shift that the logic gives it. Both paths
run on one divider, with the output loads of ``benches/tb_deser.sp``. Clocks,
reset, sel and the ``d`` and ``a`` inputs come from sources with 10 ps edges,
with every time at full precision. ``d`` changes one slicer delay D after the
edge that decides its bit, and ``a`` changes D after the auxiliary sample of
its bit's code. The sample is the phase of ``ck`` after ``ci`` from the
interpolator deck of the same bench, and D is the die's clock-to-output delay
(``clk_to_q_ps``), from which the model also sets ``aux_phase_offset``.

sel and the shift follow ``rtl/cinra_sel.sv`` and ``rtl/cinra_pairing.sv``.
sel comes from the octant of the code plus ``aux_phase_offset``, and a code is
late or early by one path bit when its arrival is at least 56 codes or below
-8 codes. The bench takes pi_align as the code whose auxiliary sample lies
nearest the data sample, which is the model's data phase code. The logic's
trained pi_align lies a few codes from it (35 against 33 at tt). That only
moves the codes, half a turn from pi_align, whose sample is given to the later
data bit with an early shift rather than to the earlier one with none, and
the bit lands in the same slot either way.

The codes are taken in the order of their auxiliary sample, from half a period
before the data sample to just under half a period after it, one code a bit on
each path. The sample thus moves forward by about 2.6 ps a bit, and sel
changes only where the logic's octant does. Each run of one sel is filled up
to whole words with its last code. sel changes 50 ps after the rise of I that
raises ``ck1g5``, about when the logic's register would change it. The word in
flight at that moment, whose bits were decided before the change, is not
compared, as the logic discards the first word after a change of sel
(section 3). The data bits are PRBS7 on each path and the auxiliary bits
alternate, so a slip by one bit inverts every compared bit.

The data words are first aligned to the bits sent. A compared bit counts in
``aux_pairing_errors`` when its word slot holds the wrong data bit, or when the
error slot that the logic pairs with it does not hold its auxiliary bit. That
slot is the bit's own, or the next or previous one for a late or early code.
``aux_pairing_sel_differences`` counts the codes whose sel is not the edge
farthest from the auxiliary decision (``choose_sel``). The logic takes the
codes as evenly spaced and rounds ``aux_phase_offset`` to a whole code, so the
two can differ near an octant boundary, where the two edges lie about
62.5 ps from the decision.

The figures of the present StrongARM (slicer notes, section 3.14) come
from the blocks bench in the sign-off run in CI of commit 23e15ae
(schematic).

====================================  ==========  ==========  ==========  ==========
Figure                                tt          ss_hot      ss_cold     ff_cold
====================================  ==========  ==========  ==========  ==========
aux_pairing_errors                    0           0           0           0
aux_pairing_bits (both paths)         136         136         128         136
D (ps)                                59.2        84.6        68.5        40.3
early / late codes                    2 / 0       0 / 10      0 / 4       9 / 0
aux_pairing_sel_differences           0           3           12          0
aux_pairing_cpu_s                     174         164         171         195
====================================  ==========  ==========  ==========  ==========

The pairing deck took 164 to 195 CPU s there, about half of each blocks
bench run, against 82 to 100 s when it ran alone, with up to eight bench
runs sharing the machine.

The figures below are from ``make blocks`` at each corner (schematic) with
the StrongARM before section 3.14 of the slicer notes. The
auxiliary decisions span the codes' samples plus D, and the early and late
codes are those that the logic shifts. The nearest sel edge is the least time
between a decision and the retiming edge that the logic's sel picks for it.
The transient holds 96 path bits a path (92 at ss_hot), and the CPU time is
ngspice's for the pairing deck alone.

====================================  ==========  ==========  ==========  ==========
Figure                                tt          ss_hot      ss_cold     ff_cold
====================================  ==========  ==========  ==========  ==========
aux_pairing_errors                    0           0           0           0
aux_pairing_bits (both paths)         136         128         136         136
aux_pairing_codes                     64          64          64          64
D (ps)                                56.6        80.7        65.4        38.7
auxiliary decisions (ps)              -28 to 135  -3 to 161   -19 to 145  -44 to 121
early / late codes                    3 / 0       0 / 8       0 / 2       9 / 0
aux_pairing_sel_differences           0           0           8           4
nearest sel edge (ps)                 63.4        63.4        58.5        61.2
transient (ns)                        17.0        16.3        17.0        17.0
aux_pairing_cpu_s                     94.2        81.5        96.7        100.0
====================================  ==========  ==========  ==========  ==========

Of the bits not compared, the words in flight held one wrong auxiliary bit on
each path at ss_hot and at ss_cold, at the change from sel 1 to sel 2, and
none at tt and ff_cold. At ss_cold the codes where sel differs from
``choose_sel`` have decisions up to 4.1 ps from an octant boundary, since the
interpolator's phases depart from even steps there by about 1.5 codes.

With every sel turned to the opposite edge (sel XOR 2) the same deck at tt
(schematic) counted 64 of its 136 bits, so a retiming on the wrong edge is
seen. A whole word of each code was the first plan. It would take 74 words
(49.5 ns) and about 240 CPU s at tt, from 30 CPU s for the first 6.2 ns of that
deck. One bit of each code on each path keeps the deck under 100 CPU s, and
the alternating auxiliary bits let that one bit show a slip by one. A slip by
two bits would go unseen, but it would need a decision misplaced by more than
a period.
