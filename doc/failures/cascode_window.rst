First-stage output below its cascode window at the fast corner
==============================================================

With the second-stage devices at 3u/2u and their replica at 1u/2u, the first stage's output
common mode (held at the replica's gate voltage) sat 42 mV above the folding node at
fast_1p32V_70C, so the NMOS cascodes of the folded cascode left saturation there.

Cause: the replica's Vgs falls with the fast, hot NMOS threshold, while the folding node is held
near 0.25 V by the cascode bias.

Fix: the second-stage devices went to 1.5u/2u and the replica to 0.5u/2u, which raises their Vgs
by about 50 mV at every corner. The drop across the cascode is now 83 mV at fast_1p32V_70C and
over 150 mV at typ_1p20V_27C and slow_1p08V_0C (operating point of the channel, schematic).
