Switched input capacitance over 50 fF
=====================================

The first chopped stage had an input pair of 16u/0.6u and chopper switches of 3u (NMOS, L =
0.5 um) and 3u (PMOS) with half-size dummies. The capacitance that the input chopper moves at
each gate, measured as the summing-node capacitance with the chopper held closed less that with
every switch open, came to 66 fF at typ_1p20V_27C, against 50 fF.

Cause: the switches and their dummies added about as much as the gate itself. Each closed switch
and each dummy that is on hangs its channel capacitance on the gate node and travels with it.

Fix: the input pair went to 10u/0.5u (about 25 fF of gate in weak inversion), the chopper NMOS to
0.6u/0.5u and the PMOS to 0.4u/0.13u, with dummies at half of each. Cg is now 43 fF at
typ_1p20V_27C, 42 fF at slow_1p08V_0C and 43 fF at fast_1p32V_70C (schematic, the same
measurement as in the noise bench). The NMOS switch is near 10 kOhm at slow_1p08V_0C, which
adds about 1 uVrms of thermal noise and no measurable settling error at 50 kHz.
