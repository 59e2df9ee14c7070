Implant gaps between PMOS fingers
=================================

With the ties mended the kit's DRC deck reported 24 pSD.b errors (minimum pSD space 0.31 um)
in every PMOS row of the core.

Cause
-----

Each finger is its own pmos PCell, and each PCell draws its own pSD 0.18 um beyond its active
area. Fingers 0.4 to 0.5 um apart leave a pSD gap of 0.04 to 0.14 um between them.

Fix
---

``finger_row`` draws one pSD rectangle over the whole row, 0.18 um beyond the outer fingers
and 0.3 um above and below, so the fingers' own implants merge into it.
