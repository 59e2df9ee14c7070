Tail gate pads against the PMOS cascodes' poly
==============================================

Four Gat.b errors (minimum GatPoly space 0.18 um) remained between the tail row and the PMOS
cascode row.

Cause
-----

The tail's gate pads hang 0.57 um below its active area, and the cascodes' poly ends, which
the PCell draws 0.18 um beyond their active area, came to within 0.15 um of them.

Fix
---

The tail and every row above it moved up by 0.1 um, leaving 0.25 um between the poly ends.
The tail's pSD then ends 0.2 um from the upper n-well tie, over the 0.18 um that pSD.d asks.
