Gate lines coupled to one summing node
======================================

The first extracted core gave the summing node 53.9 fF into the core with the chopper in one
phase and 56.5 fF in the other (core bench at typ_1p20V_27C, 2026-12-25), against 45.1 fF in
both phases from the schematic's devices.

Cause
-----

The chopper's a-side line is split at the axis, sump on the left and sumn on the right. Its b
line for gp ran under the left half, from the outer dummies to the switch beside the axis, and
the b line for gn under the right half, so gp coupled 0.97 fF to sump and gn 0.51 fF to sumn,
against 0.18 to 0.26 fF to the other node. In one phase each summing node is switched onto the
gate net it couples to and the coupling is inside one node; in the other it lies between the
two nodes, which move in antiphase, and counts twice.

Fix
---

Grounded Metal2 lines between the a-side line and the first b line and between the two b lines,
both tied to the vss column. The phases then read 57.3 and 56.9 fF. Making the b lines the
pair's own gate lines, so that gp and gn have no second line and no jumpers, brought them to
54.4 and 55.1 fF (with the channel's bias block; 53.4 and 54.0 fF with the bench's bias
references, which the core bench now uses).
