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

RESULTS_PLACEHOLDER

3. Design failures
==================

FAILURES_PLACEHOLDER
