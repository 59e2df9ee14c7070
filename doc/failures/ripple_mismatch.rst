Ripple over its limit with mismatch
===================================

The ripple bench (no input, 30 mismatch samples at typ_1p20V_27C) gave up to 533 mVpp against
at most 400 mVpp in the CI run of 2026-12-23 (schematic). Without mismatch the ripple is under
1 mVpp, and most samples lie between 80 and 130 mVpp.

Cause: the chopped offset of the first stage is integrated on the Miller capacitors into a
triangle of about Vos gm1/(2 fchop Cm). With the input pair cut to 10u/0.5u to keep Cg under
50 fF, and Cm at 5.4 pF for a loop crossing near 12 to 20 kHz, the worst samples exceed the
limit. The input chopper's charge injection mismatch adds to Vos.

Fix: not in this cut. Cm can grow towards the 8 kHz crossing allowed at slow_1p08V_70C, and the
folded-cascode loads and sinks, whose mismatch adds to Vos, can be made larger. The row stands
in ``signoff/pending``.
