========================
Logic flow: design notes
========================

1. Design
=========

The receiver logic (``cinra_logic``) is taken from RTL to a routed layout by
the stock OpenROAD flow scripts on the asap7 platform. ``flow/config.mk`` is
the design configuration, ``flow/cinra_logic.sdc`` holds the constraints,
and ``flow/pre_cts.tcl`` and ``flow/post_cts.tcl`` run around clock-tree
synthesis. ``make flow`` runs ``benches/flow.py``, which calls the flow's
``finish`` target in a folder of its own (``$SIGNOFF_DIR/flow`` under
sign-off, ``build/work/flow`` otherwise), times the routed design at each
library corner with ``flow/timing.tcl`` and draws the layout with
``flow/plot.py`` (``--plot`` names the PNG). The flow uses four threads
(``NUM_CORES``) and ``TMPDIR=/tmp``. The RTL folder is ``rtl/`` unless
``CINRA_RTL`` names another, and the word delays come from
``flow/word_delays.tcl`` unless ``CINRA_WORD_DELAYS`` names another file.

The settings that differ from the platform's defaults are listed below.

==================================  ==========================  ================================================
Variable                            Value                       Reason
==================================  ==========================  ================================================
``SYNTH_HDL_FRONTEND``              slang                       SystemVerilog packages and enums
``CORNER``                          WC                          synthesis maps at the slow library corner
``CORNERS``                         slow fast                   repair sees both corners
``SLOW_LIB_FILES``                  ``$(WC_NLDM_LIB_FILES)``    0.63 V, 100 C
``FAST_LIB_FILES``                  ``$(BC_NLDM_LIB_FILES)``    0.77 V, 25 C
``ADDER_MAP_FILE``                  empty                       see 5.3
``HOLD_SLACK_MARGIN``               20 ps                       margin over the two-corner repair
``CORE_UTILIZATION``                35%                         routes clean, see 5.6
``PLACE_DENSITY_LB_ADDON``          0.10                        density 0.49, a tenth of the way from its
                                                                lower bound to 1
``GPL_TIMING_DRIVEN``               0                           placement CPU, timing is repaired after the tree
``GPL_ROUTABILITY_DRIVEN``          0                           the sparse placement routes without it
``PRE_CTS_TCL``                     ``flow/pre_cts.tcl``        shared tie cells (5.7) and the root gate of the
                                                                750 MHz tree (5.1)
``CINRA_TIE_FANOUT``                8                           pins of one shared tie cell at most
``CINRA_TIE_DISTANCE``              3 um                        reach of one shared tie cell
``SKIP_CTS_REPAIR_TIMING``          1                           repair runs in ``POST_CTS_TCL``
``POST_CTS_TCL``                    ``flow/post_cts.tcl``       constraints read again, repair, legalisation
``CINRA_REPAIR_ITERATIONS``         400                         bounds setup and hold repair by count
``TNS_END_PERCENT``                 5                           setup repair on the worst 5% of endpoints
``SKIP_LAST_GASP``                  1                           repair CPU
``SKIP_INCREMENTAL_REPAIR``         1                           no repair after global routing
``GLOBAL_ROUTE_ARGS``               ``-allow_congestion``       overflow is judged by the detailed router
``DETAILED_ROUTE_ARGS``             ``-droute_end_iter 7``      bounds detailed routing by count and reuses the
                                    ``-no_pin_access``          pin access of global routing, see 5.6
``SKIP_REPORT_METRICS``             1                           report CPU
``PWR_NETS_VOLTAGES``,              empty                       no drop analysis of the supply grid, which the
``GND_NETS_VOLTAGES``                                           bench does not read
==================================  ==========================  ================================================

``make lvs`` is not run, because it fails as installed, and neither is the
flow's DRC deck. Sign-off of the logic rests on the detailed router's
violation count and on the timing figures of section 3.

2. Clocks and constraints
=========================

The SDC is in ps and fF. ``ck1g5`` is the input clock, with a period of
666.667 ps. ``ck750`` is a divide-by-2 generated clock of ``ck1g5``. It is
created on the gate that drives the net ``ck750``, after any buffers that
the flow put there, and the SDC stops with an error if that gate is a
register, since clock-tree synthesis ends with signal 11 on a generated
clock at a register output (design review M5). An early and late derate of
5% (0.95 and 1.05) is set on cells and nets. After the tree is built,
``flow/post_cts.tcl`` sets ``::clock_tree_built`` and reads the SDC again,
which propagates the clocks and places the register port's delays against
the mean clock arrival (``at_mean_arrival``).

The port constraints are listed below.

========================================  ==========================================  =======================================================
Ports                                     Constraint                                  Reason
========================================  ==========================================  =======================================================
``word_e``, ``err_e``, ``word_o``,        input delay after the falling edge of       measured on the transistor deserialiser at the slow and
``err_o``                                 ``ck1g5``, min and max from                 fast corners (``make word-delays``), counted from the
                                          ``flow/word_delays.tcl``                    port's clock edge, which the deserialiser shares
``reg_addr``, ``reg_wdata``, ``reg_we``   input delay 0 to 533 ps on ``ck750``, at    the host runs on the word clock and takes 40% of the
                                          its mean arrival                            period for its launch and wires
``rst_n``                                 max delay 666.667 ps without clock          asynchronous, it only clears the two reset
                                          latency, no hold check                      synchronisers, whose release is retimed on each clock
code outputs, ``status``, ``prbs_word``,  max delay 1333.333 ps, no hold check        the codes change only between bring-up states and the
``reg_rdata``                                                                         sequencer waits word clocks before it reads their
                                                                                      effect, and the host reads ``reg_rdata`` a word clock
                                                                                      after it set the address
all inputs, all outputs                   BUFx2 driver, 1 fF load                     on-die neighbours
========================================  ==========================================  =======================================================

One path exception is set inside the block. The 32 word registers of
``cinra_capture`` (``data_word``, ``error_word``) load only on the ``ck1g5``
edges where ``ck750`` falls, so at a rising edge of ``ck750`` they last
changed a whole ``ck1g5`` period before. Their hold check into the ``ck750``
domain is therefore moved by one ``ck1g5`` period
(``set_multicycle_path 1 -hold -start``). The SDC stops if it does not find
exactly 32 such registers.

3. Timing figures
=================

The slack figures come from the routed design (``6_final.odb`` and
``6_final.spef``), timed with one library corner loaded a session (slow =
WC NLDM, fast = BC NLDM), the SDC read with the clocks propagated, and the
derate applied. The parasitics are those that OpenRCX extracts from the
routed layout with the platform's rules in the flow's final report step, so
the extraction is kept there. They are read again after the SDC, because a
load set later is timed wrongly until the SPEF is read. ``derate_pct`` is
the smaller of the early and late derates on cells and nets, read back from
the session's own ``write_sdc``. ``route_violations`` is the violation count of
the detailed router's last iteration. A flow that stops, a missing report or
an unreadable line ends the bench with an error and no figure.

4. Results
==========

The figures below are from ``make flow`` on the tree of commit 1a94e1f with
the register and tie changes of section 5.7 (5,927 cells after synthesis)
and the word delays of ``flow/word_delays.tcl`` (21.1 to 43.2 ps). The run
took 857 CPU s and 316 s of wall time on four threads, beside other
benches (load average about 3.5).

=========================  ==========  ==============================================================
Figure                     Value       Worst path
=========================  ==========  ==============================================================
``setup_slack_slow_ns``    0.0804      ``reg_addr[3]`` to ``u_registers.scan_words[10]``
``hold_slack_slow_ns``     0.0400      ``reg_wdata[6]`` to ``u_registers.scan_words[6]``
``setup_slack_fast_ns``    0.3115      ``word_e[3]`` to ``u_capture.data_byte[6]``
``hold_slack_fast_ns``     0.0182      ``reg_wdata[6]`` to ``u_registers.scan_words[6]``
``derate_pct``             5
``route_violations``       0           1,394, 104, 32, 4, 4 and 0 in iterations 0 to 5
``cell_count``             6,331       fillers, decaps and tap cells aside
``area_um2``               891.9
``utilisation_pct``        37.6        after repair, tree and port buffers
``cpu_s``                  857         process and children
=========================  ==========  ==============================================================

The CPU of the run is spread over the steps as listed below.

=============================  =======
Step                           CPU s
=============================  =======
synthesis                      17
floorplan and placement        46
clock tree and repair          15
global routing (pin access)    99
detailed routing               635
fill, GDS and final report     18
timing sessions and plot       26
=============================  =======

Hold repair after the tree inserted 23 buffers, and setup needed none. The
routed layout is drawn in the plot ``logic_routed.png`` (M2 blue, M3 red, M4
green, M5 orange, M6 purple).

5. Failures met
===============

5.1 Clock-tree synthesis ended with signal 11
---------------------------------------------

With ``ck750`` created on the inverter after the divider register (an ASAP7
flip-flop has only a QN output), clock_tree_synthesis still ended with
signal 11 in ``Sta::checkFanoutPreamble``. The cause is
``repair_clock_inverters``, which the stock flow runs just before the tree
and which replaces every inverter in a clock network, so the generated
clock was left on a deleted pin. The same constraints passed when the tree
was built without that step. A buffer inserted behind the inverter to carry
the clock kept the pin, but clock_tree_synthesis then skipped the net
(CTS-0105, "already has clock buffer") and built no ``ck750`` tree, so its
registers saw 474 ps of clock latency against 76 ps on ``ck1g5``.
``flow/pre_cts.tcl`` therefore puts an AND2 gate, both inputs on the
inverter output, between the inverter and the net ``ck750`` and creates the
clock on it. The tree is then built for all 1,108 sinks of ``ck750``.

5.2 No sequential property in OpenSTA
-------------------------------------

The first check that the clock's gate is not a register asked for an
``is_sequential`` property, which OpenSTA does not have. The SDC compares
the gate with ``all_registers -cells`` instead.

5.3 Hold repair stopped with ODB-1200
-------------------------------------

Hold repair stopped with ``ODB-1200 InsertBufferBeforeLoads: Load pin
'_14618_/SN' is not connected``. The half adder ``HAxp5`` of the fast
library has timing arcs that the slow library's lacks (STA-1111 when they
are read), and synthesis had mapped 474 half and 169 full adders. With
``ADDER_MAP_FILE`` empty, synthesis maps no adder cells and hold repair
completes.

5.4 The RTL of commit 179158f
-----------------------------

On the RTL of commit 179158f, with the buffer-rooted tree of 5.1, setup
repair after the tree cost about 2 CPU s an iteration against a worst slack
of -3.5 ns, and hold repair inserted 775 buffers without getting past
-1.46 ns. Repair is now bounded by ``CINRA_REPAIR_ITERATIONS`` and
``TNS_END_PERCENT``. The worst setup paths of that RTL at the slow corner,
placed, with that tree and estimated wires, were these:

* ``u_capture.data_word`` and ``data_first`` from ``ck1g5``: -1.87 ns,
  because the clock net ``ck750`` was also the select of the 8:16 step
  (design review M5).
* ``u_sequencer.pi_align[2]`` to ``u_sslms_o.step_down[0]`` on ``ck750``:
  27 gates and 1.77 ns from clock pin to D against 1.33 ns, slack -0.93 ns
  (design review M4).
* ``status[3]`` and ``prbs_word[4]``: -0.34 ns against their 1333 ps bound,
  through the late ``ck750`` tree.

The rewritten RTL registers the shift select, the look-ahead bits and the
vote sums, divides with a separate ``word_phase`` register and uses no clock
net as data. Its setup slack is positive at both corners.

5.5 Hold at the word crossing
-----------------------------

Before the exception of section 2, hold repair at the crossing from the
word registers into ``ck750`` inserted 220 buffers within 60 repair
iterations, and the routed design was left at -182 ps at the slow corner.
Within 400 iterations it inserted 713 buffers and still reported -138 ps,
because the ``ck750`` tree sits about 400 ps later than the ``ck1g5`` tree.
Those checks assumed that the words change at the rising edge of ``ck750``,
which the RTL never does. With the exception, hold repair needs about 25
buffers.

5.6 Detailed-routing CPU
------------------------

Detailed routing takes about three quarters of the bench's CPU. Its first
two iterations each route every net, the second after ripping all of them
up, so their cost follows the nets and their pins rather than the
congestion. In the run of section 4 they took 233 and 239 CPU s. Every
clean run so far left 13 to 75 violations after iteration 2. On the RTL of
section 5.7, iteration 3 left 2 to 4 in every run, which only the router's
slower pass at iteration 5 cleared (75 to 153 CPU s). The router stops as
soon as no violation is left, so the bound of 7 costs nothing in a run that
needs fewer iterations. Pin access and iteration 0 take the same CPU at two
and four threads, so four threads are kept for the wall time.

The attempts below ran on a copy of ``rtl/`` taken before its reduction in
area (8,720 cells after synthesis, 10,203 placed). Where the placement did
not change, global and detailed routing were run again from one clock-tree
database with the flow's ``route`` target. The first two rows are from
earlier full runs of the bench.

==========================================  ===============================================================  =======
Setting                                     Result (CPU s)                                                   Kept
==========================================  ===============================================================  =======
utilisation 40%, placement density 0.55     1,326 in all, detailed routing 1,029, iteration 0 373            no
utilisation 35%, placement density 0.45     1,431 in all, beside a second flow run                           no
detailed router reuses the pin access of    pin access in detailed routing 117 to 0, violations 2,098, 133,  yes
global routing (``-no_pin_access``)         75 and 0 as before, detailed routing 1,071
top routing layer M5 in place of M7         iteration 0 402 with 2,106 violations, against 401 to 437 at     no
                                            M7, stopped after it
utilisation 50% (53% placed), add-on 0.10   iteration 0 474 with 2,188 violations, iteration 1 474 with      no
                                            185, pin access 149, stopped after iteration 1
``ABC_AREA = 1``                            8,982 cells after synthesis against 8,720, 1,181 um2 against     no
                                            1,184, 10,472 placed against 10,203, stopped before routing
no drop analysis of the supply grid         final report 31.6 to 18.1                                        yes
the two kept settings, full bench           1,324 in all against 1,456, the six figures unchanged
==========================================  ===============================================================  =======

The same iteration 0 on the same database took 401 to 437 CPU s in
different runs, because the machine is shared, so a change of less than
about 10% is not resolved. The remaining small steps are kept. Fill cells
and metal fill take 3 to 4 CPU s each, the GDS merge 2.5 s (the plot reads
the GDS) and the final report 12 to 18 s, most of it the extraction whose
SPEF the timing sessions read. Global routing itself takes about 1 s, and
the rest of its step is the pin access that detailed routing now reuses,
so its settings are no lever.

With the RTL reduced in area, the run of commit ab60d6d took 1,026 CPU s,
808 of them in detailed routing. The attempts below ran on that RTL with
the register changes of section 5.7, each as a full run of the bench. A run
beside other benches takes more CPU for the same work (global placement 10
to 27 s, pin access 83 to 132 s), so each row gives the load.

==========================================  ===============================================================  =======
Setting                                     Result (CPU s)                                                   Kept
==========================================  ===============================================================  =======
no reset on 467 registers, bound 3          6,649 cells, 766 in all with few other jobs, detailed routing    yes
                                            565 (243 and 220 in iterations 0 and 1), violations 1,329, 83,
                                            39 and 2
no reset on the trim counts too (539        6,621 cells, 1,009 in all beside other benches, violations       yes
registers), bound 5                         1,338, 121, 13, 4, 4 and 0, iteration 5 took 75
``repair_tie_fanout -max_fanout 8``         469 tie cells, one a pin as without the option                   no
tie cells shared in ``flow/pre_cts.tcl``    397 to 107 tie cells, 6,331 cells, 1,022 in all beside other     yes
                                            benches, violations 1,394, 104, 32, 4, 4 and 0
``REMOVE_ABC_BUFFERS = 1``                  6,021 cells, setup slack at the slow corner 0.080 to 0.036 ns,   no
                                            1,027 in all beside other benches, iteration 5 took 153
bound 7, run of section 4                   6,331 cells, 857 in all beside other benches (load average       yes
                                            about 3.5), iteration 5 took 69, the same iterations and
                                            figures as the row before
==========================================  ===============================================================  =======

Removing the ABC buffers cuts the setup margin by more than half for a gain
in CPU that the shared machine does not resolve, and the variable is
deprecated in the flow, so it is not kept. The run of section 4 meets the
1,500 CPU s limit of a bench run. It does not meet the 750 CPU s that the
architecture gives the flow, because detailed routing alone takes 635.

5.7 Register resets and tie cells
---------------------------------

An ASAP7 register with an asynchronous reset (``DFFASRHQNx1``) has both a
set and a reset pin, and the flow ties the unused one high with a tie cell
of its own. With every register reset, 934 of the 6,030 cells after
synthesis were such registers, and 936 of the 7,271 placed cells were tie
cells. Registers that are loaded before they are read now have no reset
(539 of 934), and they map to ``DFFHQx4``, which has no set or reset pin.
These are the capture bytes and words, the word pipeline and the word
figures, the SS-LMS votes and counters (cleared while adaptation is off),
the search and window registers of the sequencer (cleared outside align and
adapt), the scan-code adder, the PRBS checker's state (loaded by its
seeding), the scan counters and the trim counts (loaded at their start).
Every register that the host or an output reads keeps its reset, as do the
states, the flags and the reset synchronisers. ``python3 -m tb.logic``
gives the same case results as before, with no output unknown after reset.

The remaining 397 tie cells are shared in ``flow/pre_cts.tcl`` after
placement. Ties within 3 um of each other (``CINRA_TIE_DISTANCE``) are
merged into one of up to 8 pins (``CINRA_TIE_FANOUT``), which leaves 107.
The option ``-max_fanout`` of ``repair_tie_fanout`` had no effect in this
OpenROAD, so it is not used.

6. Planted fault
================

``tests/faults/flow_route_iterations.patch`` sets the detailed router's iteration
bound to 2 where 7 belongs, so the router stops after iteration 2, before
the passes that clear its last violations. Run with ``python3 -m
benches.flow`` on a copy of the tree of section 4 with the patch applied,
the router left 1,394, 104 and 32 violations in iterations 0 to 2, exactly
as in the clean run of the same tree, and the bench printed
``route_violations = 32``. The slack figures stayed positive (0.0802 and
0.0399 ns at the slow corner). The run took 811 CPU s beside
other benches, of which detailed routing took 596 and global routing 91.
It is cheaper than the clean run, because it skips the late iterations.

The slip was a placement density until the register changes of section
5.7. On the RTL of section 4, no density that the flow places leaves the
router stuck, as the runs below show (``python3 -m benches.flow`` on
patched copies of the tree). The densest placements left 1 to 29
violations after iteration 3, and the router cleared them by iteration 6
at the latest. The asap7 stack leaves so many tracks that a placement at a
density of 0.99 still routes, and a denser one stops at placement
(FLW-0024), so no density slip can be relied on to fail.

==========================================  ===================================  =============
Slip                                        Violations by iteration              CPU s
==========================================  ===================================  =============
add-on 0.98, 467 registers without reset,   1,742, 196, 112 and 0                1,114
bound 3
utilisation 85%                             placement stops (FLW-0024) at a
                                            density of 1.0 after port buffers
utilisation 83% (density 0.992), before     1,937, 198, 135, 3, 2 and 2          1,106
tie sharing, bound 5
utilisation 83%, tree of section 4,         2,055, 181, 156, 3 and 0             1,196
bound 5
add-on 0.98 (density 0.998), tree of        1,818, 223, 201, 5 and 0             1,268
section 4, bound 5
utilisation 84% (density 0.992, 88.8%       2,043, 156, 115 and 0                931
after routing), tree of section 4
add-on 0.98, global placement stopped at    2,026, 291, 211, 8, 2, 2 and 0       1,339
an overflow of 0.3, tree of section 4
utilisation 84%, overflow 0.3, tree of      2,129, 255, 254, 1, 1 and 0          1,352
section 4
utilisation 84%, overflow 0.5, tree of      3,778, 971, 724, 29, 7, 7 and 0      2,732
section 4
==========================================  ===================================  =============

The fourth and fifth rows ran with a bound of 5, and the router stopped
with no violation left before it, so a bound of 7 gives the same result.
The last four rows ran with a bound of 7, two at a time beside other
benches (load average 4 to 9). The overflow is the global placer's stopping
point (``-overflow`` in ``GLOBAL_PLACEMENT_ARGS``, 0.1 by default), so a
larger one leaves the cells more crowded than the target density before
detailed placement. The cell padding of global and detailed placement is
already 0 on this platform, so it gives no denser slip.

A slip that fails would have to crowd the cells more than the last row
does, and the first iterations cost more as the violations grow (439, 448
and 402 CPU s for iterations 0 to 2 of the last row, against 224, 211 and
147 at a utilisation of 84% alone). The last row also spent 815 CPU s in
iteration 6. A density slip that fails would therefore cost more than the
rows that needed iteration 4 or later, which took 1,196 to 2,732 CPU s
against the 1,500 CPU s limit of a bench run, so the planted fault stays
on the iteration bound.

On the RTL before section 5.7, the add-on of 0.98 left 1,890, 169, 143 and
1 violations with a bound of 3 in 1,273 CPU s, so it failed by one
violation. Each run repeats its iterations exactly, so the fault's result
holds for a given tree. A bound of 2 fails with a wide margin, since no
clean run has left fewer than 13 violations after iteration 2. It must be
checked again if the router or its schedule change.
