====================
Logic design notes
====================

1. Design
=========

The logic is synthesisable SystemVerilog in ``rtl/``, one module a file,
with ``cinra_logic`` as its top. The deserialisers hand it two 4-bit words
a path with ``ck1g5``. The words are captured on the rising edge of
``ck1g5`` in serial order (e[0], o[0], e[1], o[1] and so on), and two
captured bytes make one 16-bit word a cycle of ``ck750``, the register that
toggles on every rising edge of ``ck1g5``. The 16-bit word is loaded on the
edge where ``ck750`` falls, so it is stable for a whole ``ck1g5`` period
before ``ck750`` rises. Everything else runs on ``ck750``. ``rst_n`` is
asserted asynchronously and released through a two-flop synchroniser in
each clock domain. Every analog-facing output is a register with a reset
value.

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
``cinra_trim``             offset trim of one slicer by its ones density
``cinra_sequencer``        bring-up states and the trained code registers
``cinra_prbs_generator``   PRBS7 and PRBS31 words, bit 0 first
``cinra_prbs_checker``     self-seeding PRBS7 and PRBS31 error counter
``cinra_scan``             eye-scan point counter
``cinra_outputs``          registered codes, scan overrides, taps held at zero
``cinra_pkg``              state codes, addresses, sign and magnitude, PRBS step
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
0x00     ctrl               [0] run, [1] scan_start,         RW, [1] and [2]  0x0001
                            [2] prbs_resync, [3] manual      self-clearing
0x01     status             [0] ready, [1] trim_fail,        RO               0
                            [2] align_fail, [3] adapt_fail,
                            [4] retrim_fail, [7:5] state
0x02     ctle_code          [3:0]                            RW               0
0x03     aux_phase_offset   [5:0]                            RW               0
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
0x13     scan_count         [15:0]                           RO               0
0x14     scan_words         [15:0]                           RW               256
0x15     pi_align           [5:0]                            RO               0
0x16     ready_word_clocks  [15:0], saturating               RO               0
=======  =================  ===============================  ===============  ======

Clearing run or setting manual returns the sequencer to idle from any
state. In idle the analog outputs follow the registers, so manual holds
the sequencer there while the host sets the codes. ctrl bit 1 reads 1 while
a scan runs and bit 2 always reads 0.

1.2 Bring-up sequencer
----------------------

With run set and manual clear, the sequencer leaves idle on the first word
clock after reset and runs the states below. Each state counts its own word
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
the top module.

==============  =====  =====================================================
Parameter       Value  Use
==============  =====  =====================================================
SETTLE_WORDS    6      word clocks skipped after a code change (4 of word
                       pipeline from the output registers to the word
                       figures, and 2 of settling)
TRIM_WORDS      16     word clocks counted per trim code (128 bits a slicer)
ALIGN_WORDS     8      word clocks counted per interpolator code
UPDATE_COUNT    16     net votes for one SS-LMS step
WINDOW_WORDS    256    adaptation window
TRIM_TIMEOUT    4096   word clocks in trim
ALIGN_TIMEOUT   2048   word clocks in align
ADAPT_TIMEOUT   40000  word clocks in adapt
RETRIM_TIMEOUT  4096   word clocks in retrim
==============  =====  =====================================================

A trim unit takes the direction from the density at its start code. After
each count it steps on, or, once the density is at or past one half, keeps
the code of the last two whose count lies nearer one half (the later one on
a tie). A step that reaches plus or minus 127 is a failure. The adaptation
window slides and ends on every word clock. Adapt is settled when no code
has spanned more than two codes for at least WINDOW_WORDS word clocks and
every code has stepped both up and down within the last WINDOW_WORDS word
clocks, which a counter of word clocks since the last step up and since the
last step down of each code tells.

SS-LMS votes on every bit decided 1. With e = +1 for an error bit of 1 and
b = +1 for a decided 1, tap 1 takes e times the previous bit in serial
order (the other path), tap 2 e times the path's own previous bit and the
level e itself. The votes of a word are summed into an up-down counter per
code, and the code steps when the counter reaches plus or minus 16, after
which the counter clears.

1.3 Error-stream shift
----------------------

sel follows t = (pi_code + aux_phase_offset) mod 64: 2 for t in [56, 64)
or [0, 8), 3 for [8, 24), 0 for [24, 40) and 1 for [40, 56). sel and
pi_code leave the same register stage, so they change on the same word
clock. With r = pi_code - pi_align wrapped into [-32, 32), d =
(aux_phase_offset + pi_align) mod 64 and a = r + d, the error bit of data
bit m arrives c path bits later, with c = +1 for a >= 56, -1 for a < -8
and 0 otherwise. The pipeline holds the word before and the word after the
one in use, so both directions are available. SS-LMS and the scan use the
shifted stream.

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
both auxiliary DACs with scan_level, skips SETTLE_WORDS word clocks, counts
the bits of both paths on which the shifted error bit differs from the data
bit over scan_words word clocks, writes scan_count and then restores the
trained codes.

2. Verification
===============

The RTL passes ``verilator --lint-only -Wall`` with no warning and no
waiver. Yosys (``read_slang``, ``synth``) maps it to 7529 generic cells,
1031 of them flip-flops, with no latch.

``python3 -m tb.logic`` builds the RTL once in Icarus and runs the cocotb
cases below against the lane model of ``tests/cases/blocks_tt.json``
(noise seed 1), in about 38 s of CPU time. Words are driven on the falling
edge of ``ck1g5`` from the model's ``step`` with the ports read at that
edge. The results are those of one run.

========================  ==============================================  ======
Case                      Check                                           Result
========================  ==============================================  ======
reset                     no output X or Z in reset and after release,    pass
                          reset values in reset
registers                 reset values, every RW register, RO registers,  pass
                          codes locked while the sequencer runs,
                          self-clearing bits
bring_up_to_ready         ready (2250 word clocks), taps within 3 codes   pass
                          of h1 and h2 over the tap steps, levels within
                          10% of h0
offset_beyond_trim_range  600 mV on the even data slicer, trim_fail at    pass
                          code -127, never ready
trim_loaded_offsets       offsets of 20, -35, 45 and -12 mV trimmed       pass
                          within one code of the cancelling code
tap_at_rail               tap-2 weight sign reversed, adapt_fail with     pass
                          tap 2 at its rail, never ready
retrim_at_trained_levels  retrim outputs as specified, each data code     pass
                          nearer 50% than both neighbours in the model
eye_scan                  0 inside the eye, about half the bits beyond    pass
                          plus and minus the main cursor, codes restored
error_pairing             at pi_align and 16 codes either side, with      pass
                          auxiliary delays giving shifts -1, 0 and +1,
                          no error bit on a bit decided 0 and none off
                          the model's own decisions
prbs7_checker             13 injected errors counted exactly, resync      pass
                          clears, generator follows the polynomial
prbs31_checker            11 injected errors counted exactly, resync      pass
                          clears, generator follows the polynomial
========================  ==============================================  ======

The trained codes at tt are tap 1 of 3 on both paths (4.4 from the pulse),
tap 2 of -1 (-1.5), levels of 66 (65.1), data trims of 1 and pi_align 36.
Tap 1 sits low because the centre of the agreement window, where the
auxiliary slicer samples, lies 7.3 ps after the model's data sampling
instant. At that instant the pulse gives 2.6 codes for tap 1, -1.4 for tap
2 and 66.0 for the level.

The planted fault ``tests/faults/sslms_tap1_sign.patch`` flips the vote of
tap 1. Applied to a copy of the tree, it makes the bench report 5 failed
cases, because tap 1 runs to its rail and no bring-up reaches ready.

``tb/train.py`` (``train_rtl``) runs the same bring-up for the benches and
returns the status, ready_word_clocks and codes. ``tb/replay.py``
(``replay_words``) feeds received bits through the checker. The bit count
must be a whole number of 16-bit words, and the first word (two for PRBS31)
seeds the checker and is not counted.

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
530 of the sliding 256-word spans did. The window now slides, at the cost
of 84 flip-flops (two 8-bit counters a code), and the same lane is ready
after 2913 word clocks.
