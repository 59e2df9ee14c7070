Reset captured the first stage's offset
=======================================

The startup bench in 10 mismatch samples at typ_1p20V_27C (``make startup-mismatch``, run of
2026-12-24, schematic) gave a settled change of 1.3 to 100.3 mV, one sample over the settled
row's 100 mV. In that sample (7) the differential output sat at -0.357 V when ready rose and
moved to -0.257 V by 2 ms after enable. The cmrr bench's worst samples were likewise those with
the largest output offsets.

How it was found: sample 7's deck was run again in plain ngspice with the summing nodes, the
input gates, both stages' outputs, reset and the pseudo-resistor nodes saved, and its
waveforms were read around the release of reset (290 us) and at ready (370 us).

Cause: in reset, one switch joined each summing node to its output (across Cf) and another
joined it to vcmb, so each summing node sat half-way on a divider of two 10 kOhm switches
between the output and vcmb. That closed the main loop with a feedback factor near 1/2, fast
enough to settle within each chopper phase. The loop then nulled the input pair's offset in
every phase, so the summing nodes carried the offset as a 50 kHz square wave of +-4.4 mV in
sample 7 (differential, read from the record). Reset released at a chopper edge with that
offset on the summing nodes. The capacitive loop (feedback factor 1/101) then restored the
summing nodes to their chopped balance, and in doing so moved the outputs by about 100 times
the captured voltage, -0.36 V. With 0.18 V across each pseudo-resistor, one device of each
stack sees a source-gate voltage 0.15 V above its bias, so the stacks conduct far more than
their pA, and the offset relaxed towards zero at tens of V/s, which the settled row read as a
change of 100 mV.

Fix: each plate of Cf goes to vcmb through its own switch, and no switch joins an output to a
summing node. The summing nodes are held at vcmb through about 10 kOhm with nothing driving
them but the chopper's switching currents, and Cf is cleared. The outputs are held near vcmb
through about 10 kOhm against the second stage, which is open-loop in reset.

Sample 7 run again with the fix in the same plain ngspice deck (same seed, same devices): the
summing nodes differ by 0.06 mV in reset, the output is +13.5 mV at ready and +16.4 mV at 2 ms,
a settled change of about 3 mV read from 20 us averages. ``make startup-mismatch`` with the
fix then read 0.42 to 3.50 mV over the 10 samples, 1.51 mV in sample 7
(``startup_mismatch.rst``). The account of reset in *sibchopamp architecture* (section
Modes and sequence), that the summing nodes start from vcm rather than from a captured offset,
now holds on the schematic.

With the fix, the noise and loops benches lost their operating point at fast_1p32V_70C until
their solver settings were changed (``summing_node_operating_point.rst``). The ``.ci/run`` of
commit 83e2ec9 then met every built row as before, and the cmrr stretch row read 77.5 to 109.3
dB in 9 of its 10 samples (38.8 to 104.5 dB before the fix); in sample 10 ngspice stopped the
transient at 420 us with a timestep too small at the reset pin's driver, so that sample has no
figure. The same deck with trtol 5 instead of 7, run once in plain ngspice, went through in 207
CPU seconds and read 82.8 dB; it is not adopted, since the whole run then stands near the
200 CPU-minute budget with three planted faults still to come. The cmrr deck has since moved to
reltol 2e-3 and trtol 5, and the ``.ci/run`` of commit 45ef202 read 77.9 to 108.2 dB in all 10
samples (``solver_stops.rst``).
