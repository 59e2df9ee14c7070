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
