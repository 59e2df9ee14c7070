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

Fix, in the first cut: none. The benches that start from reset (gain, passband, function,
startup) see the summing nodes at vcm and are not affected within their few ms, but the product
would drift there over seconds.

Fix, in the second cut: short-channel switches, the chopper's PMOS halves removed, gate-current
compensation at each summing node, and pseudo-resistor gates from a pA replica bias, as
described in ``summing_node_operating_point.rst``. The low_corner bench now finds the
circuit's own operating point in both held phases at all four corners with the solver settings
named in that note, and reads 2.15 Hz at typ_1p20V_27C, 0.93 Hz at slow_1p08V_0C, 1.50 Hz at
slow_1p08V_70C and 5.07 Hz at fast_1p32V_70C (``signoff sim`` runs of 2026-12-24, schematic).
