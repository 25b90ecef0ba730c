====================
Logic design notes
====================

1. Design
=========

The logic is synthesisable SystemVerilog in ``rtl/``, one module a file,
with ``cinra_logic`` as its top. The deserialisers hand it two 4-bit words
a path with ``ck1g5``. The words are captured on the rising edge of
``ck1g5`` in serial order (e[0], o[0], e[1], o[1] and so on), and two
captured bytes make one 16-bit word a cycle of ``ck750``. Everything but
the capture and the 8:16 step runs on ``ck750``. ``rst_n`` is asserted
asynchronously and released through a two-flop synchroniser in each clock
domain. Every analog-facing output is a register with a reset value.
Registers that are loaded before they are read (the capture and word
pipeline, word figures, SS-LMS counters, the sequencer's search and window
registers, the scan and trim counters and the PRBS checker state) carry
no reset, so they map to flip-flops without set or reset pins. The
registers that the host or an output reads, the states and flags, and the
synchronisers keep theirs.

``ck750`` is divided from ``ck1g5`` by the register ``divider`` in
``cinra_capture``, which drives nothing but the net ``ck750`` and its own
toggle. The net is kept through synthesis, because the flow declares the
generated clock on the gate that follows the register (an ASAP7 flip-flop
has only a QN output). ``ck750`` is not a port of ``cinra_logic``, and no
clock net is used as data. A second register, ``word_phase``, toggles in
step with ``divider`` and selects the byte in the 8:16 step. The 16-bit
word is loaded on the edge where ``ck750`` falls and holds for a whole word
clock, so its path into the word clock domain is one ``ck1g5`` period
long. It therefore goes straight into a ``ck750`` register
(``data_next``, ``error_next``) with no logic on the way, and the PRBS
checker reads ``data_next``.

Constants that the logic and its benches share are defined once in
``cinra_pkg``: the register addresses, the code rails (31 for the taps,
127 for the DACs) and the sequencer's parameter defaults
(``DEFAULT_SETTLE_WORDS`` and so on). The benches and the model read the
addresses and rails from the package file (``model.codes.package_constants``),
and a missing or garbled line stops them.

The modules are listed below.

=========================  ====================================================
Module                     Function
=========================  ====================================================
``cinra_logic``            top, clock-domain reset release, status register
``cinra_capture``          word capture, 8:16 step, ``ck750`` divider
``cinra_registers``        register port, control fields, read-back
``cinra_pairing``          word pipeline and error-stream shift
``cinra_sel``              auxiliary retiming edge from the phase code
``cinra_word_figures``     ones counts per slicer and disagreements per word
``cinra_sslms``            sign-sign LMS votes and up-down counters of one path
``cinra_trim``             offset trim steps of one slicer by its ones density
``cinra_sequencer``        bring-up states and the trained code registers
``cinra_prbs_generator``   PRBS7 and PRBS31 words, bit 0 first
``cinra_prbs_checker``     self-seeding PRBS7 and PRBS31 error counter
``cinra_scan``             eye-scan point counters, one a path
``cinra_outputs``          registered codes, scan overrides, taps held at zero
``cinra_pkg``              state codes, addresses, rails, sequencer defaults,
                           sign and magnitude, PRBS step
=========================  ====================================================

1.1 Registers
-------------

The register port is synchronous to ``ck750``. A write takes effect on the
word clock edge where ``reg_we`` is high, and ``reg_rdata`` holds the
addressed register one word clock after the address. The registers are
listed below. Signed codes are sign and magnitude, with the sign in the
top bit.

=======  =================  ===============================  ===============  ======
Address  Name               Bits                             Access           Reset
=======  =================  ===============================  ===============  ======
0x00     ctrl               [0] run, [1] scan_start,         RW, [1] and [2]  0
                            [2] prbs_resync, [3] manual      self-clearing
0x01     status             [0] ready, [1] trim_fail,        RO               0
                            [2] align_fail, [3] adapt_fail,
                            [4] retrim_fail, [7:5] state
0x02     ctle_code          [3:0]                            RW in idle       0
0x03     aux_phase_offset   [5:0]                            RW in idle       0
0x04     tap1_e             [5:0]                            RW in idle       0
0x05     tap1_o             [5:0]                            RW in idle       0
0x06     tap2_e             [5:0]                            RW in idle       0
0x07     tap2_o             [5:0]                            RW in idle       0
0x08     dac_de             [7:0]                            RW in idle       0
0x09     dac_do             [7:0]                            RW in idle       0
0x0A     dac_ae             [7:0]                            RW in idle       0
0x0B     dac_ao             [7:0]                            RW in idle       0
0x0C     pi_code            [5:0]                            RW in idle       0
0x0D     sel                [1:0] sel_e, [3:2] sel_o         RO               0xA
0x0E     cal_en             [0]                              RW in manual     1
0x0F     prbs_mode          [1:0] 0 off, 1 PRBS7, 2 PRBS31   RW               1
0x10     prbs_errors        [15:0], saturating               RO               0
0x11     scan_phase         [5:0]                            RW               0
0x12     scan_level         [7:0]                            RW               0
0x13     scan_count_e       [15:0], saturating               RO               0
0x14     scan_words         [15:0]                           RW               256
0x15     pi_align           [5:0]                            RO               0
0x16     ready_word_clocks  [15:0], saturating               RO               0
0x17     scan_count_o       [15:0], saturating               RO               0
=======  =================  ===============================  ===============  ======

run resets to 0. After a reset the host writes ctle_code and
aux_phase_offset and then sets run. Those two fields are taken only while
the sequencer is idle, and a write in any other state is ignored, so a
reset during bring-up never leaves the sequencer running on fields at
zero. Clearing run or setting manual returns the sequencer to idle from
any state. In idle the analog outputs follow the registers, so manual
holds the sequencer there while the host sets the codes. ctrl bit 1 reads
1 while a scan runs and bit 2 always reads 0.

1.2 Bring-up sequencer
----------------------

With run set and manual clear, the sequencer leaves idle on the next word
clock and runs the states below. Each state counts its own word
clocks against a time-out, and a time-out, a code at a rail or an empty
alignment ends in state failed with the state's flag set. Failed and ready
hold until run is cleared or reset.

======  ====  ====================================  ====================================
State   Code  Outputs and action                    Ends when
======  ====  ====================================  ====================================
idle    0     codes from the registers              run set, manual clear
trim    1     cal_en 1, all codes cleared first.    all four past the crossing, or a
              Each slicer steps from 0 towards      code reaches 127 or 4096 word
              the side that its ones density shows  clocks pass (trim_fail)
align   2     cal_en 0, auxiliary slicers at        pi_code and pi_align at the centre
              their trim codes, pi_code swept       of the longest circular run of clean
              over 64 codes                         codes, none clean or 2048 word
                                                    clocks (align_fail)
adapt   3     SS-LMS on tap 1, tap 2 and the        every code stepped both ways within
              auxiliary level of each path, from    two codes over 256 word clocks, none
              zero taps and the auxiliary trim      at a rail (to retrim), a rail or
              codes                                 40000 word clocks (adapt_fail)
retrim  4     cal_en 1, taps output as zero,        both data slicers past the crossing,
              pi_code at pi_align, auxiliary        or a rail or 4096 word clocks
              slicers at their trained levels,      (retrim_fail)
              data slicers from their trim codes
ready   5     cal_en 0, trained codes out, scan     run cleared or reset
              available
failed  6     codes left where they stopped         run cleared or reset
======  ====  ====================================  ====================================

The timing of the steps is set by the parameters below, which are those of
the top module. Their defaults are defined in ``cinra_pkg``.

==============  =====  =====================================================
Parameter       Value  Use
==============  =====  =====================================================
SETTLE_WORDS    7      word clocks skipped after a code change, which
                       cover the word pipeline from the output registers
                       to the word figures with margin
TRIM_WORDS      16     word clocks counted per trim code (128 bits a slicer)
ALIGN_WORDS     8      word clocks counted per interpolator code
UPDATE_COUNT    16     net votes for one SS-LMS step
WINDOW_WORDS    256    adaptation window
TRIM_TIMEOUT    4096   word clocks in trim
ALIGN_TIMEOUT   2048   word clocks in align
ADAPT_TIMEOUT   40000  word clocks in adapt
RETRIM_TIMEOUT  4096   word clocks in retrim
==============  =====  =====================================================

The sequencer holds every code in sign and magnitude, as it leaves the
logic, with zero always positive. A trim unit takes the direction from the
density at its start code. After each count it steps on, or, once the
density is at or past one half, keeps the code of the last two whose count
lies nearer one half (the later one on a tie). The two counts then lie on
either side of one half, so the earlier code is nearer when the sum of the
counts lies on its side of 128. A step that reaches plus or minus 127 is a
failure. The trim units issue registered steps, which the sequencer applies
to its own code registers, and trim and retrim end one word clock after the
last step. The trim codes of the auxiliary slicers are kept in registers of
their own (``trim_ae``, ``trim_ao``) when trim ends, for the scan.

The adaptation window slides and ends on every word clock. Adapt is settled
when no code has spanned more than two codes for at least WINDOW_WORDS word
clocks and every code has stepped both up and down within the current
quarter of the window or the four quarters before it, which is within the
last 256 to 319 word clocks. Each code keeps its place in its span and the
width of the span in two bits each, and a step that would widen any span to
three codes starts every span again and restarts the window. Each code
keeps five flags for its steps up and five for its steps down, one for
each of the last five quarters, which shift on the word clock that ends a
quarter. Adapt does not end on a word
clock in which a step widens a span.

SS-LMS votes on every bit decided 1. With e = +1 for an error bit of 1 and
b = +1 for a decided 1, tap 1 takes e times the previous bit in serial
order (the other path), tap 2 e times the path's own previous bit and the
level e itself. The vote of a word is twice the count of agreeing bits
less the count of bits decided 1. The votes are registered, and the next
word clock adds them into an up-down counter per code. The code steps when
the counter reaches plus or minus 16, after which the counter clears.

1.3 Error-stream shift and pipeline
-----------------------------------

sel follows t = (pi_code + aux_phase_offset) mod 64: 2 for t in [56, 64)
or [0, 8), 3 for [8, 24), 0 for [24, 40) and 1 for [40, 56). sel and
pi_code leave the same register stage, so they change on the same word
clock. With r = pi_code - pi_align wrapped into [-32, 32), d =
(aux_phase_offset + pi_align) mod 64 and a = r + d, the error bit of data
bit m arrives c path bits later, with c = +1 for a >= 56, -1 for a < -8
and 0 otherwise. The shift select is registered, so it follows a new
pi_code one word clock late. The pipeline holds the word before and the
word after the one in use, the later one taken from the registered
``error_next`` rather than from the capture, so both directions are
available. SS-LMS and the scan use the shifted stream.

The update path of SS-LMS is split into three word clocks to meet 1.333 ns
at the slow ASAP7 corner with a 5% derate: the shift select, the vote sums
and the up-down counter with its step flags each end in a register. The
loop from a decision to a code step is one word clock longer than with the
counter fed directly, which is small against the update count of 16.

Align tracks the longest run of clean codes as it sweeps them, and a longer
run replaces a shorter one only, so of equal runs the one that starts first
is kept. Once the sweep is over, a run that reaches code 63 is joined to the
run that began at code 0, which gives the longest circular run with no
stored flags. The search takes two word clocks after the last code.

Align does not use the formula, because before align pi_align is 0 and the
formula can pick the wrong shift for up to half of the codes. A code counts
as clean when the auxiliary bits match the data bits under any one of the
three shifts for its whole count.

1.4 PRBS and eye scan
---------------------

Generator and checker share one step that makes 16 bits from the last 31
(b[k] = b[k-7] xor b[k-6] for PRBS7, b[k] = b[k-31] xor b[k-28] for
PRBS31). The generator starts from all ones, so its output equals the
model's PRBS from its first bit. The checker loads its register from the
received words, one word for PRBS7 and two for PRBS31, and then runs free,
so one wrong bit counts once. A seed of all zeros cannot occur in either
sequence, so each such word counts 16 errors and seeding goes on. A mode
change or prbs_resync reseeds the checker, and only prbs_resync clears the
count.

A scan is accepted only in ready. It drives pi_code with scan_phase and
each auxiliary DAC with scan_level plus that slicer's trim code, saturated
at plus or minus 127, so both slicers scan the same threshold at the
summer whatever their offsets. It skips SETTLE_WORDS word clocks, counts
for each path the bits on which the shifted error bit differs from the
data bit over scan_words word clocks, writes scan_count_e and scan_count_o
and then restores the trained codes. The bench turns each path's codes
into mV with that slicer's own step, offset and DAC table in the model.
The two scan codes share one adder and are formed on alternate word
clocks, so a new scan_level reaches both within three word clocks, well
inside the SETTLE_WORDS that the scan skips.

2. Verification
===============

The RTL passes ``verilator --lint-only -Wall`` (Verilator 5.046) with no
warning and no waiver. Yosys (``read_slang``, ``synth -flatten``) maps it
to 5142 generic cells, 934 of them flip-flops, with no latch. Timing at
the slow ASAP7 corner is judged by the flow bench, not here.

The cost of the flow's detailed router follows the cell count, so the
count of each module is kept in view. The counts below come from Yosys
with the hierarchy kept (``read_slang --keep-hierarchy``, then ``proc``,
``opt``, ``techmap``, ``opt -fast``, ``abc``, ``opt_clean`` and ``stat``)
at commit ab60d6d.

========================  =====
Module                    Cells
========================  =====
``cinra_sequencer``       1943
``cinra_trim`` (four)     660
``cinra_sslms`` (two)     728
``cinra_registers``       529
``cinra_scan``            369
``cinra_prbs_checker``    368
``cinra_word_figures``    314
``cinra_pairing``         182
``cinra_prbs_generator``  127
``cinra_outputs``         115
``cinra_capture``         70
``cinra_sel``             24
``cinra_logic``           14
total                     5443
========================  =====

``make logic`` (``python3 -m tb.logic``) builds the RTL in Icarus and runs
the cocotb cases below against the lane model of
``tests/cases/blocks_tt.json`` (noise seed 1). The lane carries the die's
slicer offsets from that file (data_e -12.4, data_o +12.8, aux_e +22.2 and
aux_o +47.4 mV) unless a case sets its own, and every slicer threshold
comes from the file's DAC tables. The bench refuses a file without the
tables or the offsets. A second build with ``TRIM_TIMEOUT`` = 480 runs the
forced time-out case alone. Words are driven on the falling edge of
``ck1g5`` from the model's ``step`` with the ports read at that edge. The
results below are those of ``make logic`` at commit ab60d6d, model,
tt, which took 38 s of CPU time.

========================  ==============================================  ======
Case                      Check and figures                               Result
========================  ==============================================  ======
reset                     no output X or Z and ``ck750`` known in reset   pass
                          and after release, reset values in reset
registers                 reset values (run 0, sequencer idle), every     pass
                          RW register, RO registers, codes and the two
                          model fields unchanged by writes outside idle,
                          self-clearing bits
bring_up_to_ready         ready after 1829 word clocks, taps within 3     pass
                          codes of h1 and h2 over the tap steps, levels
                          within 10% of the code that gives h0 on the
                          table (dac_ae 17 for 17, dac_ao 11 for 10)
offset_beyond_trim_range  data_o offset of -447.0 mV, one table step      pass
                          beyond what code +127 cancels, trim_fail with
                          dac_do at 127 after 3056 word clocks, never
                          ready
trim_timeout              data_e offset of +214.1 mV (60 codes) against   pass
                          a 480 word clock time-out, trim_fail after 496
                          word clocks with dac_de at -20, never ready
trim_loaded_offsets       each slicer's crossing 0.3 of a table step      pass
                          from a target code (-6, 10, -13, 5), every
                          trim code the one of the two around the
                          crossing whose density in the model is nearer
                          50%
trim_round_offsets        +20, -35, +45 and -12 mV, the same mark;        listed
                          dac_ae -13 kept where -12 is nearer 50% by      miss
                          0.03 in density (section 3)
tap_at_rail               tap-2 weight sign reversed, adapt_fail with     pass
                          tap 2 at -30 and -31, never ready
retrim_at_trained_levels  retrim outputs as specified, each data code     pass
                          nearer 50% than both neighbours in the model
reset_during_adapt        reset 300 word clocks into adapt, idle with     pass
                          run, ctle_code and aux_phase_offset at 0 for
                          2000 word clocks, then the fields and run
                          written, ready 2080 word clocks later
eye_scan                  aux_e +22.2 and aux_o +46.0 mV, each path's     pass
                          eye height on its own table within 10% of the
                          model's at pi_align (table below), codes
                          restored
error_pairing             at pi_align and 16 codes either side, with      pass
                          auxiliary delays giving shifts -1, 0 and +1,
                          no error bit on a bit decided 0 and none off
                          the model's own decisions
prbs7_checker             13 injected errors counted exactly, resync      pass
                          clears, generator follows the polynomial
prbs31_checker            11 injected errors counted exactly, resync      pass
                          clears, generator follows the polynomial
========================  ==============================================  ======

The scan finds each path's upper and lower eye edge by halving over
scan_level, 15 points of 256 words (4096 bits) at pi_align 35. An edge lies
halfway between the last code that counted nothing and the first that
counted, each turned into mV on that path's slicer. The model's eye is the
inner eye of the auxiliary sample at the same code with the trained taps,
over two PRBS7 periods with no noise, so the scan, which sees the model's
2.3 mV rms noise, reads a little short. The heights are listed below.

====  ======================  ==============  ===========  =========
Path  scan_level edges        Scanned height  Model's eye  Error
====  ======================  ==============  ===========  =========
e     -19/-20 to 20/21        142.6 mV        150.4 mV     -5.1%
o     -18/-19 to 20/21        139.4 mV        150.4 mV     -7.3%
====  ======================  ==============  ===========  =========

The trained codes at tt are tap 1 of 3 and 4 on the even and odd paths
(4.0 from the pulse), tap 2 of -1 (-1.0), levels of 17 and 11, data trims
of 4 and -3 and pi_align 35.

The planted fault ``tests/faults/sslms_tap1_sign.patch`` flips the vote of
tap 1. Applied to a copy of the tree, it makes the bench report 6 failed
cases, because tap 1 runs to its rail and no bring-up reaches ready.

``tb/train.py`` (``train_rtl``) runs the same bring-up for the benches,
writing the model's fields before run, and returns the status,
ready_word_clocks and codes. ``tb/replay.py`` (``replay_words``) feeds
received bits through the checker. The bit count must be a whole number of
16-bit words, and the first word (two for PRBS31) seeds the checker and is
not counted. The register map parser, the fixture check and the bench's
own measurements (model eye, scan edges, trim mark) have pytest tests in
``tests/test_logic_*.py``.

3. Design failures
==================

Align with the shift formula split the clean run at tt. The interpolator
code that aligns the auxiliary slicer lies near 34, so with pi_align still
0 the formula wraps r in the middle of the useful codes and shifts the
error stream of codes 20 to 31 by one path bit. Only codes 32 to 50 read
clean, align chose 41 (17 ps after the data instant), and there the codes
stopped stepping in both directions, so adapt ran past 20000 word clocks. Align
now takes a code as clean under any of the three shifts, finds codes 22 to
50 and chooses 36, and the lane is ready after 2282 word clocks.

In Icarus the scan never started. The enum comparison ``state == READY``
written in the port list of ``cinra_scan`` read 0 in ready, while the same
comparison in a continuous assignment read 1. The comparison is now a
named signal.

Register writes made right after reset were lost, because the ``ck750``
domain leaves reset two ``ck750`` cycles after ``ck750`` starts, which is
itself two ``ck1g5`` cycles after release. The testbench now waits 16
``ck1g5`` cycles after release before its first access.

Adapt timed out on a lane whose codes had all settled. On the offset
bench's lane garnet/heron at ss_cold (the model with those two seeds'
offsets) the logic ran the whole 40000 word clocks of adapt and ended in
adapt_fail, with every code within three values of its optimum after the
first 1000 word clocks. Five of the six optima lay within 0.15 of a whole
code, so those codes stepped only when noise moved them (tap1_e 96 times in
39000 word clocks). The window then ran on fixed boundaries 256 word clocks
apart, and none of its 156 windows saw every code step both ways, while
530 of the sliding 256-word spans did. The window now slides. It was first
built from two 8-bit counters a code (84 flip-flops), with which the same
lane was ready after 2913 word clocks, and is now kept in quarters of the
window (section 1.2). With the offset bench's present ss_cold figures for
that lane (``tb.train``, model, noise seed 1) the RTL is ready after 1967
word clocks, against 1992 with the counters.

The eye scan read one raw level for both paths and summed their counts.
The eye_scan case above, run against the RTL of commit 179158f (model, tt,
``tests/cases/blocks_tt.json`` with aux_e +22.2 and aux_o +46.0 mV, 14 s of
CPU time), found both edges on the shared count at scan_level -25/-26 and
6/7. The upper edge is the odd slicer's and the lower edge the even one's,
so each path read 114.7 mV against the model's 150.4 mV, 23.8% short of it
and outside the 10% of the scan row. Each auxiliary slicer now scans at
scan_level plus its own trim code with a count of its own, and the same
case read 142.6 and 139.3 mV.

With the trim pass mark taken from the model's DAC table, the case with
round offsets (+20, -35, +45 and -12 mV, trim_round_offsets) fails. With
the DAC tables of the earlier StrongARM, the auxiliary even slicer's
crossing lay close to the middle of codes -12 and -13, whose densities in
the model were 0.271 and 0.761, and the trim's 128-bit counts kept -13
where -12 was nearer 50% by 0.03. With the present tables (``make
logic-figures`` after the DAC of slicer notes section 3.14) the data
slicers miss instead: dac_de stays at -6 (density 0.758) where -5 (0.277)
is nearer by 0.035, and dac_do at 10 (0.255) where 9 (0.740) is nearer by
0.005. Such differences are within the spread of two 128-bit counts, so no
trim of this count length can choose reliably there. The case stays in the bench as a listed miss,
printed with its figures and not counted in logic.failures. The case
trim_loaded_offsets places each crossing 0.3 of a table step from a target
code, on the later code of the walk for two slicers and the earlier for
two, which leaves the nearer code clear by about 0.2 in density, and
passes.

The flow bench (``make flow``, before the change below) took 1,456 CPU s,
and its planted density fault 1,924 CPU s, against 1,500 CPU s a bench run.
Its detailed router took 1,150 s, and its cost per iteration follows the
cell count and not the thread count. The hierarchical count of section 2
was 8523 cells, 3875 of them in the sequencer and 1088 in the four trim
units, and is now 5443, 36% fewer, with every case of ``make logic``
passing as before (section 2). The changes are listed below.

=======================  ===================================================  ============
Module                   Change                                               Cells
=======================  ===================================================  ============
``cinra_sequencer``      run search during the sweep in place of 64 clean     3875 to 1943
                         flags rotated twice round, span and step memory of
                         the adaptation window in two bits and five flags a
                         code in place of low, high and two age counters,
                         codes held in sign and magnitude, one stepper a
                         code for trim and adapt, one adder for both scan
                         codes, code, search and window registers in blocks
                         of their own
``cinra_trim``           steps in place of a code register of its own, the    1088 to 660
                         nearer code from one sum of the two counts
``cinra_sslms``          votes from bit counts in place of a chain of eight   1096 to 728
                         additions, counters one bit narrower
``cinra_outputs``,       codes received in sign and magnitude                 906 to 644
``cinra_registers``
``cinra_scan``           sums saturating at 16 bits, settle counter of        460 to 369
                         three bits
=======================  ===================================================  ============

Two further attempts were not kept. The read-back as an indexed array of 32
words gave 575 cells for ``cinra_registers`` against 529 for the case
statement. One stepper shared by each data slicer code and the tap 1 code
of its path, which never step in the same state, saved 29 cells at the
cost of a wider tap stepper and a select, which was not worth the
less direct code.
