.. ============================================================================
.. channel.rst  channel and bench transmitter design notes
.. ============================================================================

Channel and bench transmitter
=============================

1. Design
---------

The channel is described in ``channel/description.py`` as RLGC per metre
with ABCD cascades, and ``channel/spice.py`` turns it into
``channel/channel.sp``. The figures below come from the description, from
an ngspice ``.ac`` run of ``channel.sp`` and from an ngspice transient of
``channel.sp`` driven by ``benches/tx.py`` into 50 ohm per side and 150 fF
per side, all at tt (``tests/test_channel.py``).

.. list-table:: Channel figures
   :header-rows: 1

   * - Figure
     - Description
     - channel.sp
   * - Backplane length
     - 318.96 mm (12.56 in), solved
     - same
   * - Pad-to-pad loss at 3 GHz
     - 7.94 dB
     - 7.92 dB
   * - Pad-to-pad loss at 6 GHz
     - 14.00 dB
     - 14.01 dB
   * - Largest loss difference to 6, 12 and 20 GHz
     -
     - 0.10, 0.31 and 0.58 dB
   * - Pulse peak, 1 V for one UI at the source
     - 205.3 mV at 3023 ps
     - 204.7 mV at 3024 ps
   * - h-1/h0, h1/h0, h2/h0, h3/h0
     - 0.143, 0.488, 0.207, 0.111
     - 0.142, 0.489, 0.205, 0.113
   * - Elements
     -
     - 244

The pulse is the waveform of a single 1 in a stream of 0s at 1000 mVppd,
measured from the all-zeros level. With symbols of plus and minus one the
main cursor is half of it, 103 mV. The peak arrives 3.02 ns (36.3 UI)
after launch, so the lane bench must allow about 36 UI of flight before the
first compared bit. A 30 ns transient of the channel alone with PRBS7 and
a 1 ps step takes 2.2 s of ngspice time.

2. Design failures
------------------

2.1 Lumped dielectric capacitance made echoes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first netlist put the physical loss networks between T lines: skin
R||L pairs in each conductor and Debye R-C branches across the pair. It
missed the description by 1 dB at 3 to 6 GHz and by 16 dB at 12 GHz. The
Debye branches hold the low-frequency part of the permittivity, so each
section carried about 6% of a segment's capacitance at one point, an echo
of about 0.3 at 6 GHz, and the regular sections built stop bands. The fix
was loss sections matched to Z0, which carry the run's excess propagation
exp(-g) with half of the loss in series and half in shunt.

2.2 A matched L-section still echoed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An L-section with series Z0 x and shunt x/Z0 has an echo of second order,
x^2/(2 + 2x + x^2). With the magnitude of x near 0.7 at 6 GHz this beat against the pad
and connector capacitance and left a ripple of 0.25 dB. A pi section with
x/(2 Z0) at each end has an echo of third order and removed the ripple
when the fit was exact.

2.3 The fit moved phase into the sections
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Fixed poles at one a decade left about 5% of ripple in both loss laws,
and a Debye pole at 316 GHz folded into the T lines took 10% of the loss
above 9 GHz. Letting Nelder-Mead move the poles and the T-line delay fixed
the pulse, but it moved about 1 rad of phase at 6 GHz into each section,
whose echo then rose to 10% and the loss at 6 GHz was 0.24 dB high. The
section echo is now part of the fitted cost, and the runs have two and
four sections, which keeps the loss at 6 GHz within 0.01 dB and the loss
within 0.1 dB to 6 GHz.
