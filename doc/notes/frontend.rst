==============================
Front end: design notes
==============================

1. Design
=========

The termination (``rx_term``) has two 25 + 25 ohm legs per side from the pad
to vcm, with the CTLE taken at the leg midpoints, and 150 fF of pad and ESD
load on each pad. In calibration (cal_en = 1) a transmission gate of 16 + 16
SLVT fins between each midpoint and outp/outn opens and a gate of 8 + 8 fins
ties outp/outn to vcm. The cell has its own inverter for cal_en. vcm is held
by a unity-gain five-transistor OTA (SLVT pair of 8 fins, 160-fin PMOS
mirror, 40 uA tail from vbn) that follows 5/7 of vdd, with 1 pF on vcm. With
a transmitter attached, its common mode sets vcm through the legs.

The buffer's reference vcm_ref comes from a 200 kohm and 500 kohm divider
with 500 fF from vdd and 200 fF to vss. Both halves have a time constant of
100 ns, so the capacitors divide vdd in the same 5/7 ratio as the resistors
and vcm_ref follows the supply ramp at power-up without delay. The divider
draws 1 uA, and the capacitors draw no steady current.

The CTLE (``ctle``) is an SLVT pair of 120 fins per side with split tails of
100 nmos_lvt fins (0.5 mA each, mirrored from vbn), RS = 1.4 kohm between the
sources and a binary capacitor bank of 14, 28, 56 and 112 fF from each source
to vss through NMOS switches of 12, 24, 48 and 96 fins. The 800 ohm loads
carry only about half the tail current. A 500-fin pmos_lvt bleed source on
each output supplies the rest, and a common-mode loop (40 kohm sense
resistors, an SLVT error pair and a 32-fin PMOS mirror) sets the bleed so
that the output common mode sits at 5/7 of vdd. The drain of the inp device
is outn, so the stage does not invert.

The bench, ``python3 -m benches.frontend``, loads the CTLE with the summer
cells of both paths when ``build/netlists/summer.sp`` exists, and otherwise
with two nmos_slvt pairs of 8 fins per side (``--stand-in-load`` forces the
stand-in). Every net between blocks carries 1 fF x wire_scale. The bench
writes the pad-to-output and gate-to-output transfer of every code to
``frontend_ac.csv`` in its run folder, with the columns listed below.

.. list-table::
   :header-rows: 1

   * - Column
     - Content
   * - ``code``
     - CTLE code, 0 to 15
   * - ``freq_hz``
     - frequency, 1 MHz to 50 GHz, 40 points a decade
   * - ``pad_re``, ``pad_im``
     - (ctle_outp - ctle_outn) / (padp - padn)
   * - ``gate_re``, ``gate_im``
     - (ctle_outp - ctle_outn) / (rx_term outp - outn)

The figures are defined as follows. Return loss is the worst over codes and
over 10 MHz to 6 GHz, referred to 100 ohm. Peaking and DC gain are taken from
the CTLE gates, with the gain at 1 MHz as DC. Isolation is the RMS of the
differential CTLE output over 64 bits of PRBS7 on the pads (1000 mVppd, 20 ps
edges, code 15) with cal_en = 1 relative to the same with cal_en = 0.
Compression is the small-signal gain over the average gain across plus and
minus 125 mV per side at the gates, from a DC sweep of the transmitter, so a
positive figure means gain lost. The Vds margins are Vds minus the model's
vdssat over every transistor in a current path (diode-connected devices and
switches are left out), at the operating point (ctle_vds_margin_mv,
term_vds_margin_mv) and at the largest input of the lane, plus and minus
125 mV per side at the CTLE gates, where the transmitter is set from the
same DC sweep and the worse sign is taken (ctle_swing_margin_mv,
term_swing_margin_mv). A long run of PRBS7 puts that input on the gates.

The largest lane input of the summer (ctle_lane_peak_mv) is the largest
one-sided CTLE output for the worst bit pattern through the channel. The
channel description's pad pulse for a 1 V source pulse goes through the
measured pad-to-output transfer of each code, every cursor takes the sign
that adds to the peak, and the largest sum over the phases of a UI and over
the 16 codes is taken (ctle_lane_peak_code gives the code). A launch of
1000 mVppd is a source of plus and minus 1000 mV. The figure is linear, so
it bounds a compressed CTLE output from above. The summer's headroom deck
takes it, with ctle_out_cm_v, as its lane input.

The settling time of vcm_ref (``vcm_settle_ns``) comes from a second deck
of bias, termination and CTLE (code 0, no summer load). Its supply and the
20 uA reference ramp from 0 in 100 ps as in the lane, and both pads are held
at 0.5 V through 50 ohm. The figure is the time from the start of the ramp
after which vcm_ref stays within 1% of its value at the operating point with
full supply, over a 6 ns transient with a 2 ps maximum step. A reference that
is still outside that band at 6 ns fails the run. The transmitter's
common-mode range (``tx_cm_min_v``, ``tx_cm_max_v``) comes from a DC sweep
of the transmitter's common mode from 0.35 to 0.65 V in 2.5 mV steps. It is
the interval around 0.5 V in which vcm stays within 10 mV of the
transmitter's common mode and the CTLE input common mode stays between 0.45
and 0.55 V, with each end interpolated between sweep points.

2. Results
==========

The figures below come from the schematic, one ``python3 -m benches.frontend
--corner C`` run per corner with the summer cells of both paths as the load. The
isolation transient holds 64 bits of PRBS7 after 8 settling bits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - return_loss_db
     - -17.1
     - -14.7
     - -14.7
     - -17.3
   * - isolation_db (PRBS7, code 15)
     - -107
     - -58
     - -126
     - -168
   * - compression_db
     - 0.72
     - 1.18
     - 0.51
     - 0.37
   * - ctle_peaking_db_code15
     - 9.91
     - 9.44
     - 10.96
     - 9.12
   * - ctle_dc_gain_db_code15
     - -1.05
     - -1.54
     - -0.73
     - -0.84
   * - ctle_hf_gain_db_code15
     - 8.86
     - 7.90
     - 10.23
     - 8.28
   * - ctle_peaking_db_code0
     - -0.18
     - -0.03
     - -0.22
     - -0.17
   * - ctle_out_cm_v
     - 0.494
     - 0.464
     - 0.469
     - 0.520
   * - vcm_v (transmitter at 0.5 V)
     - 0.500
     - 0.500
     - 0.499
     - 0.501
   * - vcm_no_tx_v (pads open)
     - 0.505
     - 0.492
     - 0.476
     - 0.528
   * - term_power_mw
     - 0.117
     - 0.108
     - 0.102
     - 0.133
   * - ctle_power_mw
     - 0.69
     - 0.65
     - 0.64
     - 0.73
   * - ctle_vds_margin_mv
     - 109
     - 74
     - 87
     - 115
   * - term_vds_margin_mv
     - 122
     - 60
     - 104
     - 174
   * - ctle_swing_margin_mv
     - -54
     - -86
     - -52
     - -27
   * - term_swing_margin_mv
     - 122
     - 60
     - 104
     - 174
   * - ctle_lane_peak_mv (code 15)
     - 246.8
     - 253.8
     - 301.3
     - 221.3
   * - vcm_settle_ns
     - 0.099
     - 0.099
     - 0.099
     - 0.099
   * - tx_cm_min_v
     - 0.449
     - 0.449
     - 0.450
     - 0.449
   * - tx_cm_max_v
     - 0.551
     - 0.551
     - 0.551
     - 0.550
   * - CPU s of the run, ngspice included
     - 64.8
     - 94.7
     - 64.8
     - 62.2

At the largest input the worst CTLE device is the pair device with the
high gate (N1 or N2) at every corner. Section 3.12 lists the others.

The same bench at the crossed corners, from ``make crossed`` on the
schematic with its rows run again by ``python3 -m benches.crossed --only
frontend`` on the final cells, gave the figures below. The crossed rows hold return loss and
peaking at every crossing and compression at the two cold ones.

.. list-table::
   :header-rows: 1

   * - Figure
     - x_ss_cold_rlow
     - x_ff_hot_lowv
     - x_ff_hot_highv
     - x_ss_cold_highv
   * - return_loss_db
     - -17.3
     - -14.7
     - -17.3
     - -14.7
   * - ctle_peaking_db_code15
     - 8.36
     - 10.42
     - 8.26
     - 11.10
   * - compression_db
     - 0.53
     - 1.74
     - 1.05
     - 0.04
   * - ctle_swing_margin_mv
     - -48
     - -99
     - -68
     - -17
   * - ctle_lane_peak_mv (code 15)
     - 217.1
     - 255.0
     - 203.4
     - 309.2

vcm_ref enters its 1% band when the ramp reaches 99% of vdd and stays within
0.24 mV of its final value from 150 ps on at every corner. With the
transmitter attached vcm itself settles within 0.22 ns and vbn within 1.3 ns
of the start of the ramp, well before the lane's first compared bit at about
5.2 ns. The power-up deck costs about 1 CPU s of the run.

The common-mode range is set by the CTLE input window at every corner. Across
it vcm stays within 1.7 mV of the transmitter's common mode, because the
transmitter's 50 ohm per side outweighs the buffer, which can source or sink
at most its 40 uA tail. The transmitter's common mode must therefore lie
between 0.450 and 0.550 V.

3. Failures met
===============

3.1 CTLE compression at ss_cold
-------------------------------

The first CTLE (160-fin pair, RS = 1 kohm, output common mode 0.52 V) lost
1.77 dB at plus and minus 125 mV per side at ss_cold. At the extreme the pair
device with the high gate had 67 mV of Vds against a vdssat of 118 mV, the
tail on the low side sat at its edge and the bleed PMOS on the rising output
was in triode. The swing at the output, with a DC gain near 0 dB, leaves too
little room between a gate 125 mV above vcm and a drain 125 mV below the
output common mode. RS was raised to 1.3 kohm (DC gain -0.6 dB at tt), the
pair went to 120 fins so that its Vgs rises, and the common-mode target came
down to 5/7 of vdd. Compression at ss_cold was then 0.64 dB, and 0.51 dB
since section 3.11.

3.2 Raising the output common mode made it worse
------------------------------------------------

Moving the output common mode up to 0.55 V, to give the pair more Vds,
raised the compression to 2.2 dB and lowered the gain, because the bleed
PMOS then ran out of Vsd first. Its Vsd is vdd minus the output common mode,
so the output common mode has to stay near 0.5 V at tt.

3.3 Bleed and loop devices short of margin at ss_hot
----------------------------------------------------

With a 300-fin SLVT bleed the margin at ss_hot was 38 mV (vdssat 142 mV
against 180 mV of Vsd), and the output PMOS of the common-mode amplifier was
23 mV into triode, because it sits at the bleed device's Vsg. The bleed is now
500 fins of pmos_lvt at about 0.45 uA a fin, which lowers vdssat and raises
Vsg, and the amplifier mirror is 32 SLVT fins at low density. The smallest
CTLE margin at ss_hot is now 74 mV.

3.4 vcm buffer output device at ss_hot
--------------------------------------

The buffer's output PMOS has only vdd minus vcm (165 mV at ss) of Vsd. With
16 fins at 50 uA it was 18 mV into triode at ss_hot. It now runs 20 uA in 160
fins, which brings its margin to 60 mV. That is the limit, because the
model's vdssat does not fall below about 105 mV at 125 C however low the
current density, so the margin has no spare while the transmitter holds vcm
at 0.5 V.

3.5 Inverting CTLE
------------------

The first netlist took outp from the drain of the inp device, so the stage
inverted. The drains were exchanged.

3.6 Isolation transient too slow with the summer load
-----------------------------------------------------

With two summer cells as the load, 143 bits of PRBS7 at a fixed 1 ps step cost
about 170 s of CPU for the two transients. The run now measures 64 bits after
8 settling bits with a 2 ps maximum step. At tt this changed the RMS of the
reference output by 0.04% and the isolation by 0.01 dB against a 1 ps step,
and one bench run takes about 40 to 60 s of CPU, depending on the summer
netlist.

3.7 Bench faults
----------------

Three faults in the first deck showed up as ngspice errors: a vector made
with ``let`` after the operating point is not visible from the later ac plots
(the supply level is now copied into a control variable), a behavioural
source has no current vector (0 V sense sources now measure the pad
currents), and a PWL point repeated at t = 0 (the first bit now starts one UI
in). A linear fit for the small-signal gain read 0.02 dB low on a tanh test
curve, so the compression measure now takes the slope of a cubic fit.

3.8 Summer load without an operating point
-------------------------------------------

An earlier summer netlist had no DC operating point at ss_cold and ff_cold,
even alone with static inputs. Every later analysis in the deck then retried
gmin and source stepping, and the run took 8 to 23 minutes before it failed.
The bench now solves the operating point alone first, so such a netlist fails
the run within seconds. ``--stand-in-load`` runs the CTLE against the
input-pair stand-in when the summer is the cause.

3.9 Common-mode reference too slow at power-up
----------------------------------------------

With the divider loaded only by 200 fF to vss, vcm_ref had a time constant
of 28.6 ns at tt (143 kohm with 200 fF) and 37.8 ns at the slow corners. In
the power-up deck of ``make frontend CORNER=tt`` on the old schematic,
vcm_ref had reached only 0.094 V of its 0.500 V at 6 ns, so the buffer's
input pair was off and the run failed the settling measure. A faster plain
divider was ruled out by its current, because 1% in under 1 ns with 200 fF
needs a source resistance below about 1.1 kohm, which draws about 130 uA
from vdd against 62 uA for the termination's supply group at tt. A power-up
switch across the divider would need a timer of its own. A 500 fF capacitor
from vdd to vcm_ref was added instead, which matches the divider's two time
constants and costs no current. The steady current of the termination's
supply group (termination, bias and its 20 uA reference, from
term_power_mw) is unchanged at every corner, at 62.0, 57.4, 48.5 and 74.8 uA
at tt, ss_hot, ss_cold and ff_cold. Because rscale and cscale scale both
halves alike, the match holds at every corner. The remaining error comes
from the buffer's gate and the wire load on vcm_ref, which are small against
700 fF.

A smaller pair (100 fF and 40 fF) was tried on a copy of the cell. At tt it
left vcm_ref within 0.89 mV after the ramp, against 0.18 mV with 500 fF and
200 fF, so the larger pair was kept for margin against a larger wire load.

Note that vcm_ref now follows vdd at 5/7 at every frequency, where the old
divider filtered vdd above 5.6 MHz. In an ac analysis of the power-up deck's
circuit at tt (schematic, 1 V on vdd, transmitter attached) vdd reaches vcm
at -36 dB from 1 MHz to 1 GHz, against -36 dB at 1 MHz and -52 dB at 1 GHz
before.

3.10 Deck times
---------------

The transmitter PWL was printed in picoseconds to three decimals. Every
source time and the transient stop and step are now written at full
precision. Against the same four runs with the previous bench and schematic,
every figure is equal to six digits except isolation at ss_cold (-126.04 dB
before, -126.05 dB after) and ff_cold (-166.1 dB before, -165.9 dB after),
which sits at the numerical floor of the off gates. Adding 500 fF on
vcm_ref changed none of the operating points.

3.11 Peaking short at the crossed corners
-----------------------------------------

With the passives 15% low (x_ss_cold_rlow and x_ff_hot_highv) the
degeneration and the bank capacitors shrink together, so the zero moves up
and the boost at 6 GHz falls. ``make crossed`` gave 7.93 and 7.81 dB at code
15 against 8 dB. RS went from 1.3 to 1.4 kohm, which lowers the DC gain and
leaves the gain at 6 GHz, where the bank shorts the degeneration, nearly as
it was. The same run now gives 8.36 and 8.26 dB, and 10.42 and 11.10 dB at the other two
crossings. The DC gain at tt fell from -0.61 to -1.05 dB and the peaking at
tt rose from 9.46 to 9.91 dB, while the gain at 6 GHz stayed within 0.02 dB.
Compression fell to 0.51 dB at ss_cold (0.53 and 0.04 dB at the cold
crossings) and to 1.18 dB at ss_hot. The largest lane input of the summer
barely moves (253.8 mV at ss_hot, 301.3 mV at ss_cold), because it is set by
the peaking at code 15 rather than by the long runs.

3.12 CTLE margins at the largest input
--------------------------------------

The Vds margins were judged at the operating point only. At plus and minus
125 mV per side on the gates, which a long run of PRBS7 gives in the lane,
the source of the pair device with the high gate follows its gate while its
drain falls with the output, and it goes into triode: -54, -86, -52 and
-27 mV at tt, ss_hot, ss_cold and ff_cold. The tail under the low side keeps
1.2 mV at ss_hot and 0.4 mV at ss_cold, and the bleed PMOS on the rising
output -16.4 mV at ss_hot and 9.7 mV at ss_cold. The margins are now printed
at that input (ctle_swing_margin_mv). The CTLE was changed here only for its
peaking (section 3.11), so this stays open (section 4).

4. Open points
==============

Compression at ss_hot is 1.18 dB. The 1 dB limit holds at ss_cold, where it
is specified. Lowering it at ss_hot would need a lower DC gain.

At the largest lane input (plus and minus 125 mV per side on the gates) the
CTLE's pair device with the high gate is in triode at every corner, and the
tail and bleed fall below 60 mV at the slow corners (section 3.12). The
summer it drives misses in the same way at its own lane input (summer notes,
section 3.17).

The isolation figure has no mismatch behind it, since the models have none,
and the off gates couple only through the model's capacitances. It shows that
the switch arrangement leaks very little, not what silicon would give.
