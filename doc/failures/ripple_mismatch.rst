Ripple over its limit with mismatch
===================================

The ripple bench (no input, 30 mismatch samples at typ_1p20V_27C) gave up to 533 mVpp against
at most 400 mVpp in the CI run of 2026-12-23 (schematic). Without mismatch the ripple is under
1 mVpp, and most samples lie between 80 and 130 mVpp.

Cause: the chopped offset of the first stage is integrated on the Miller capacitors into a
triangle of about Vos gm1/(2 fchop Cm). With the input pair cut to 10u/0.5u to keep Cg under
50 fF, and Cm at 5.4 pF for a loop crossing near 12 to 20 kHz, the worst samples exceed the
limit. The input chopper's charge injection mismatch adds to Vos.

Fix, in the second cut: after the summing-node repair the upper corner was near 13 kHz with
5.4 pF, and 6 samples gave up to 486 mVpp. Cm went to 8.4 pF (75 um by 75 um of cap_cmim) and
the folded-cascode sinks to twice their W and L (17u/4u in 8 fingers), which lowers their
referred offset. The upper corner is now 7.7 to 11.4 kHz over the four corners, passband_5k
droop 0.54 to 1.23 dB, and the 30 samples at typ_1p20V_27C give at most 264.7 mVpp
(``signoff sim`` runs of 2026-12-24, schematic).
