Substrate and n-well ties drawn on end
======================================

The first GDS of the core failed the kit's DRC deck with 1654 errors, nearly all of them
contact-bar rules (CntB.a, CntB.b and others) and NW.c/NW.f at the left edge, on shapes that
reached up to 9 um above the core.

Cause
-----

The layout script passed the ptap1 and ntap1 PCells ``w = 1u`` and ``l`` the core's width,
expecting ``w`` to be the height. In these PCells ``w`` is the x size and ``l`` the y size, so
each tie was drawn 1 um wide and 23 um tall, down the left edge through every row.

Fix
---

The ties take ``w`` as the width of the core and ``l = 1u``, and the script draws no Metal1 of
its own over them, since the PCell already covers the tie with Metal1. The deck then reported
28 errors of other kinds.
