Low corner moved by the summing-node operating point
====================================================

The low_corner bench (``.ac`` with the choppers held, about the DC operating point) gave
23 Hz at typ_1p20V_27C and 42 Hz at slow_1p08V_70C against at most 10 Hz, 1.0 Hz at
slow_1p08V_0C, and no operating point at all at fast_1p32V_70C (run of 2026-12-23,
schematic).

Cause: the summing nodes have no DC path but the pseudo-resistors, of 0.13 to 94 TOhm over the
corners (measured on the stack alone). The leakage that reaches these nodes (junctions of the
chopper and reset switches, the pseudo-resistors' own junctions to their vdd wells, and the
input pair's gate current through the closed chopper) is of the order of a pA when hot. At DC
the summing nodes settle hundreds of mV from the output common mode, where the pseudo-resistors
are far from their small-signal resistance. In an earlier operating point of the channel at
typical the summing nodes sat at 0.12 V against an output common mode of 0.55 V.

Fix: none in this cut. The benches that start from reset (gain, passband, function, startup)
see the summing nodes at vcm and are not affected within their few ms, but the product would
drift there over seconds. The pseudo-resistor needs a bias that holds its resistance near the
low-corner value at every corner and keeps the leakage drop small, and the leakage at the summing
nodes needs balancing. The row stands in ``signoff/pending``.
