Mirror ratios lost on wide single fingers
=========================================

The first schematic of the folded cascode drew the 22 um tail and the other wide devices as one
finger each. At typ_1p20V_27C the tail carried 3.6 uA where its mirror ratio to the 4 um bias
reference asks for 5.5 uA, and the 6 um PMOS sources carried 1.37 uA instead of 1.5 uA.

Cause: the kit's models change the current per um of width with the finger width, so a device of
one wide finger does not scale with a narrow reference. A 22 um PMOS in five fingers carried
5.54 uA against the same reference.

Fix: every mirror device is split into fingers close to its reference width (4 um for PMOS at
L = 2 um, about 2 um for NMOS), with ``ng`` on the kit device.
