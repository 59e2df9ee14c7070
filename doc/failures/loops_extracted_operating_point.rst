Loops bench with the extracted core
===================================

With the extracted core in the channel, the loops bench found no operating point in chopper
phase 1 at typ_1p20V_27C: gmin stepping, source stepping and the transient fallback all
failed with every node at NaN, at both voltage tolerances of its search. Phase 0 solved, and
the schematic solved in both phases.

Cause
-----

The operating point of the loops bench was already marginal (it needs slow gmin stepping and
2000 iterations), and the extracted core renumbers and reorders its devices, which changes the
path that the stepping takes. The noise bench had met the same at fast_1p32V_70C.

Fix
---

A 1e15 Ohm shunt at every node (``.options rshunt=1e15``), as in the noise bench, named in the
deck with its reason. Both phases then solved at all four corners. The same deck also solved at ff_wcs_1p32V_70C, where it
had failed since the bias loops were broken at the bias block's ports (``doc/crossings.rst``).
