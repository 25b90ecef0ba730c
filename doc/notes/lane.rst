.. ============================================================================
.. lane.rst  design failures met while closing the lane
.. ============================================================================

Lane integration notes
======================

1. No operating point for the whole lane
----------------------------------------

The lane deck with all ten cells, the channel and the bench sources found no
DC operating point at tt. Each cell alone converges, but the whole lane
stopped in gmin and source stepping after four minutes ("trouble with node
iref"). The clock receivers are AC coupled and the SR latches are symmetric,
so the lane has many nodes whose DC value is metastable. The lane bench now
ramps every group supply from 0 V to vdd in 100 ps, so the operating point is
that of an unpowered lane, and the circuit powers up in the transient. The
clock receivers need about 2 ns to settle in any case, and the bench compares
bits only after 64 settling bits.

2. Time step collapse at bench clock edges
------------------------------------------

With the supplies ramped, the transient stopped at 1.12 ns with a time step of
1e-24 s, at the end of a bench clock edge, reporting the branch current of a
register code source as the troubled unknown. The code inputs drive gates
only, and their branch currents are the BSIM-CMG gate tunnelling currents of a
few picoamperes, which the default absolute tolerance of 1 pA cannot resolve
at the edges. abstol is set to 100 pA in the lane deck, which is far below
any supply current that the energy figures rest on.

3. Code nodes left floating in the characterisation decks
---------------------------------------------------------

The first characterisation decks named the CTLE code and the load slicers'
DAC nodes c3 and z7 where the code sources drive c_3 and z_7. The nodes
floated, every CTLE code gave the same response, and the noise of all codes
was identical to seven digits. The deck now uses the code source names, and
an identical response for every code is a symptom to look for.
