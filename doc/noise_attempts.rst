Noise attempts
==============

The noise row (at most 3 uVrms, 10 Hz to 5 kHz, input-referred) is expected to stay out of
reach with the chopper at the summing nodes, because the input chopper switches each input gate
capacitance Cg between the summing nodes. The estimate keeps every part whole. This file keeps
one record for each attempt at the row.

Attempt 1: first cut
--------------------

Design: Cin of 100 units of 11.5 um by 11.5 um MIM (20.0 pF), Cf of one unit, input pair of
10u/0.5u PMOS in two fingers, chopper NMOS 0.6u/0.5u and PMOS 0.4u/0.13u with half-size dummies.

Run: ``signoff run signoff/sibchopamp.toml`` on the schematic, noise bench, on 2026-12-23. The
figures below are copied from that run's ``post.log`` files.

==============  ========  =========  ===========  ==========  ==========  ==============
corner          amp       pseudo     switched     total       R formula   R measured
                (uVrms)   (uVrms)    (uVrms)      (uVrms)     (MOhm)      (MOhm)
==============  ========  =========  ===========  ==========  ==========  ==============
typ_1p20V_27C   5.62      0.36       60.2         60.5        115.3       127.3
slow_1p08V_0C   5.55      0.06       51.4         51.7        119.4       193.7
slow_1p08V_70C  6.36      1.73       57.8         58.2        118.2       141.4
fast_1p32V_70C  5.79      3.52       73.2         73.5        109.8       97.5
==============  ========  =========  ===========  ==========  ==========  ==============

The switched input capacitance, modelled as 1/(4 fchop Cg) between the summing nodes with its
thermal noise, is the whole of the estimate. Cg (43 fF at typical) comes from the simulated
netlist as the summing-node capacitance with the input chopper closed less that with every
switch open. The chopped transient measured the resistor at 0.89 to 1.62 times the formula's
value, so the formula holds to within a factor of two in resistance and a factor of 1.3 in noise
voltage. The estimate keeps the formula's value.

Compared with the row, the estimate is 17 to 25 times too large. The switched part's power
scales as Cg/Cin^2, so meeting the row with the same topology would need Cg/Cin^2 smaller by a
factor of about 400. The next attempts trade Cin, and so area, against noise.

Attempt 2: the built design
---------------------------

Design: Cin of 100 units of 44.7 um by 44.7 um MIM (300 pF a side), Cf of one unit, input pair
of 10u/0.5u PMOS in two fingers (5 um2 a device), an NMOS-only input chopper of 1u/0.13u with
0.5u/0.13u dummies, folded-cascode sinks of 17u/4u in eight fingers and sources of 6u/2u in two,
and a replica-biased pseudo-resistor. The channel's MIM comes to about 0.42 mm2, nearly all of
it Cin. The estimate is now taken at the channel's own closed-loop operating point: the bench
finds the summing-node equilibrium by a bracketed search from vcm, then runs .noise in both
chopper phases at it.

Run: ``.ci/run`` on a fresh clone of the project on 2026-12-24 (``signoff run
signoff/sibchopamp.toml`` on the schematic, noise bench). The figures are copied from that run's
``post.log`` files.

==============  ========  ========  ========  ========  ========  ========  =======  ========
corner          pair      sinks     sources   amp       switched  pseudo    Cg       total
                (uVrms)   (uVrms)   (uVrms)   (uVrms)   (uVrms)   (uVrms)   (fF)     (uVrms)
==============  ========  ========  ========  ========  ========  ========  =======  ========
typ_1p20V_27C   4.52      1.88      1.72      5.34      4.13      0.39      46.0     6.77
slow_1p08V_0C   4.42      1.87      1.70      5.29      3.56      0.23      45.3     6.38
slow_1p08V_70C  5.13      2.08      1.94      5.99      4.01      0.34      45.7     7.22
fast_1p32V_70C  4.74      1.88      1.76      5.49      4.98      0.57      47.3     7.44
==============  ========  ========  ========  ========  ========  ========  =======  ========

The amp column is the whole first stage folded around the chopper's odd harmonics; pair, sinks
and sources are its largest groups. The leakage shot noise of the summing nodes (0.9 to 1.9 pA
net) adds 0.12 to 0.46 uVrms and is in the total. The switched resistor measured in the chopped
transient was 0.90 to 1.53 times the formula's value; the estimate keeps the formula's.

The ``.ci/run`` of commit 83e2ec9 on the same day, after reset was changed so that its switches
no longer touch an output and a summing node together, gave totals of 6.38 to 7.45 uVrms and
the same parts to within 0.1 uVrms.

Compared with attempt 1 the switched part fell from 51 to 73 uVrms to 3.6 to 5.0 uVrms, as
(Cg / Cin^2) predicts for a Cin 15 times larger. The row is still missed by a factor of 2.1 to
2.5, and now the first stage itself (5.3 to 6.0 uVrms) is over the row on its own.

Attempt 2 with the core drawn
-----------------------------

The same design with the drawn core's extracted netlist in place of the core's schematic and its
estimated wire loads. Run: ``.ci/run`` on a fresh clone of commit 21c4c30 on 2026-12-25, noise
bench, figures copied from its ``post.log`` files. The pair, sinks and sources are the groups of
extracted devices that share those nets.

==============  ========  ========  ========  ========  ========  ========  =======  ========
corner          pair      sinks     sources   amp       switched  pseudo    Cg       total
                (uVrms)   (uVrms)   (uVrms)   (uVrms)   (uVrms)   (uVrms)   (fF)     (uVrms)
==============  ========  ========  ========  ========  ========  ========  =======  ========
typ_1p20V_27C   4.53      1.87      1.71      5.34      4.18      0.44      47.2     6.80
slow_1p08V_0C   4.43      1.86      1.69      5.30      3.61      0.28      46.6     6.42
slow_1p08V_70C  5.13      2.06      1.92      5.99      4.07      0.37      47.2     7.26
fast_1p32V_70C  no figure: the search lost its operating point at two levels
==============  ========  ========  ========  ========  ========  ========  =======  ========

Cg, the switched part of the summing-node capacitance, rose by 1.2 to 1.5 fF from the schematic
with its 5 fF estimates on gp and gn, as the extracted 6.4 and 5.8 fF of wiring on those nets
predicts, and the totals by 0.03 to 0.04 uVrms. At fast_1p32V_70C the bench has no figure
(``doc/failures/noise_extracted_operating_point.rst``); the schematic's 7.45 uVrms there was the
worst corner, and the row stays unmet in any case. The ``.ci/run`` of commit 083e6e4, whose noise
deck is the same, printed the same totals (6.80, 6.42 and 7.26 uVrms) and again no figure at
fast_1p32V_70C.

Attempt 3: larger pair and larger Cin
-------------------------------------

Design: attempt 2 with the input pair at 20u/1u in four fingers (20 um2 a device), Cin of 400
units (1.2 nF a side) and Cf of one 89.4 um by 89.4 um square, so the ratio stays at 100. Cg
rises to 129 to 133 fF. The channel's MIM comes to about 1.6 mm2. The change is kept as
``doc/noise_attempt3.patch``; it is not in the built design.

Run: ``signoff sim signoff/sibchopamp.toml noise`` on the schematic with the patch applied to a
copy of the project, on 2026-12-24, at typ_1p20V_27C and slow_1p08V_70C. The figures are copied
from the runs' ``post.log`` files.

==============  ========  ========  ========  ========  ========  ========  =======  ========
corner          pair      sinks     sources   amp       switched  pseudo    Cg       total
                (uVrms)   (uVrms)   (uVrms)   (uVrms)   (uVrms)   (uVrms)   (fF)     (uVrms)
==============  ========  ========  ========  ========  ========  ========  =======  ========
typ_1p20V_27C   2.78      1.83      1.68      3.96      1.75      0.17      132.6    4.34
slow_1p08V_70C  3.11      2.02      1.89      4.36      1.68      0.13      129.2    4.67
==============  ========  ========  ========  ========  ========  ========  =======  ========

The row is still missed by a factor of 1.45 to 1.56, at four times the MIM area of attempt 2.

Analysis
--------

The noise power at the input is modelled as

    v^2 = 85 / A + 3.5 + 17.1 (Cg / 46 fF) (300 pF / Cin)^2 + 7      (uV^2, A in um2)

where A is the gate area of one input device and Cg the capacitance switched at each gate. The
first two terms are the pair's share after folding: the part that scales with the inverse of
the gate area is the residue of its flicker noise left in band by the folding around the odd
harmonics, and the constant is its thermal noise at the present tail current (the two numbers
are fitted to the pair's share in attempts 2 and 3, 20.4 and 7.7 uV^2). The third term is the
switched input capacitance, and the fourth the sinks and sources of the folded cascode with the
feedback network and the leakage. With these numbers the sum matches the totals of all three
attempts at typ_1p20V_27C to within 6% in power. Cg grows with A, about 17 fF + 5.8 fF per um2 from attempts 2
and 3.

At Cin = 300 pF the sum is least near A = 6 um2 and is then about 44 uV^2, 6.6 uVrms: the built
design (5 um2) sits at that optimum. With A and Cin both unbounded the sum falls only to the
floor of 10.5 uV^2, 3.2 uVrms, set by the pair's thermal noise and the sinks and sources, so at the present currents the row is out of reach at
any area. Meeting it needs more first-stage current as well as a much larger Cin. If the
thermal terms fell as the inverse of the current (weak inversion), twice the first-stage current
would leave about 3.7 uV^2 for the flicker residue and the switched capacitance, which needs A
near 40 um2 (Cg near 250 fF) and Cin near 2.3 nF a side, about 3 mm2 of MIM a channel; this is
an extrapolation of the fit, not a run. The specification fixes the topology: the input and
feedback capacitors sit outside the choppers and the chopper modulates at the summing nodes, so
the pair's gate capacitance is switched against Cin in every design of this kind.

The row therefore stays printed as unmet with its best figure from the built design, 6.38 to
7.45 uVrms (attempt 2, the later CI run). Attempt 3 is not built, since it quadruples the channel's area for a row
that it still misses.
