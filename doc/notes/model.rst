==========================
Link model: design failures
==========================

Each note gives the failure, its cause and the fix. Every figure here comes
from the model (model/), run on the made-up channels and front ends of
tests/test_model.py or of the same form, never from a schematic.

1. SS-LMS froze on a non-causal stand-in channel
================================================

The first stand-in channel took its loss in magnitude only, with a pure
delay for phase. Its pulse at the summer output was nearly symmetric, with
h(-1) at about a quarter of h0. SS-LMS on it timed out at every CTLE code:
after a few hundred word clocks no tap or level moved again, so no code
reversed direction and the settling rule was never met.

The pre-cursor splits the samples decided 1 into two clusters of equal
weight, so the sign-sign level, which settles at the median, stops anywhere
in the gap between them. There the error sign follows the next bit alone,
its correlation with b[k-1] and b[k-2] is zero over every PRBS7 period, and
the taps stop as well. Training on PRBS31 made the codes wander inside the
gap instead, and the settling rule then passed or failed by chance.

The stand-in was replaced by a causal one (a skin term exp(-a sqrt(jf)) and
two real dielectric poles, 14 dB at 6 GHz), whose pulse has h(-1) near 7% of
h0. SS-LMS on it settles in about 480 word clocks. The channel of the
project's RLGC description, tried with a made-up CTLE, gave a pre-cursor of
3 to 9% of h0 and settled in 320 to 1150 word clocks over the codes tried.
Note that a real CTLE code that leaves a large pre-cursor can freeze the
loop in the same way. The training therefore tries the CTLE codes in order
of their DFE eye and takes the first one whose adaptation settles, and it
records each code that failed.

2. A tap at its rail from a CTLE code with too much gain
=========================================================

With a stand-in front end of too much gain, the CTLE sweep chose the code
with the largest eye in millivolts, whose h1 (about 96 mV) lay beyond the
tap range of 31 steps of 3 mV. Tap 1 ran to its rail and the adaptation
ended as a failure, as it must.

The sweep ranks the eye in millivolts, so it prefers gain. It now ranks
first the codes whose h1, h2 and error level lie at least two codes inside
the rails of their registers, and the others only after them.
