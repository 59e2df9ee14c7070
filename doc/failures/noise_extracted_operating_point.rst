Noise bench at fast_1p32V_70C with the extracted core
=====================================================

With the drawn core's extracted netlist, the noise bench finds no operating point at some of
its search levels at fast_1p32V_70C: gmin stepping, source stepping and the transient fallback
all fail, and the run is void, so the noise row has no figure at that corner. The three other
corners solve at every level. The schematic solved at all four.

The search drives both summing nodes through 1 Ohm at one level after another, each a fresh
operating point, and looks for the level where the drives carry no current (the note *Loop and
tail probes: operating points lost to netlist changes* describes it). Each of these was tried
at fast_1p32V_70C on 2026-12-25 with ``signoff sim``, and each still lost one to three levels:

- the shunt at every node lowered from 1e15 to 1e14 Ohm;
- slower gmin stepping (gminfactor 2) with 2000 iterations, with either shunt;
- ``.optran 1 1 1 10n 10u 0``, a longer transient fallback;
- 100 gmin and source steps.

Cause: not found. As with the loops bench, the extracted core reorders the matrix and moves the
path that the stepping takes, and this bench solves a dozen fresh operating points in a run.

Not mended. The noise row, already unmet after three attempts, is printed without a figure at
fast_1p32V_70C and stays in ``signoff/pending`` with this reason. Since a lost level voids the
run, the search now stops at the first level without an operating point: the run at
fast_1p32V_70C took 5.8 minutes in the ``.ci/run`` of commit fd868b8 going on through its later
levels, and stops after the first one now. A search that continues each
level from the one below, and a fresh solution at the found level that does not depend on the
path, remain to be built.
