Summing-node holds that stopped the operating point
===================================================

The model's imbalance measurement first held the summing nodes and the outputs through
1e18 Ohm resistors from fixed sources, to be lowered to 1 Ohm once the closed loop's operating
point was known. With those resistors in the deck, ngspice found no operating point at
typ_1p20V_27C: gmin and source stepping failed and the transient fallback stopped with
"timestep too small". With 1e12 Ohm it converged, but the holds then took 0.5 pA out of each
summing node, which is the size of what the measurement looks for.

Cause: not found. A conductance of 1e-18 S sits far below the solver's gmin and current
tolerance, and the summing nodes already sit behind about 10 GOhm.

Fix: each hold is a voltage-controlled source that follows its own node through 1 Ohm, so it
carries nothing while the operating points and the .ac are solved. For the transient its gain
is set to zero and its series source to the mean level. The operating point then converged at
every corner tried, in about 5 CPU seconds at typ_1p20V_27C.
