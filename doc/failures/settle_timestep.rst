Solver stops on the settle bench
================================

The first cut of the settle bench ran at reltol 1e-3 and trtol 7 up to 350 us and at reltol
2e-3 with trtol 7 after it. Without mismatch it ran at typ_1p20V_27C in 168 CPU seconds. In
its first ``signoff sim`` run at three mismatch samples (2026-12-25, schematic), sample 1 ran
(209 s, 2.21 mV) and two samples stopped with "timestep too small":

- sample 2 at 1.37016 ms, "trouble with node xdrv_ben.net1";
- sample 3 at 0.590096 ms, "trouble with node xdrv_rst.net1".

Both stops fall 96 and 160 ns after a rising chop edge, when the clock generator's output
phases switch, as in the stops of the other channel decks (*Transient solver stops on the
chopped benches*). The nodes named are inner nodes of the bench buffers of bias_en and rst,
which are static by then, so the name says little about the cause.

Cause: not found, as for the other channel decks. The stops follow the looser tolerance after
350 us.

Fix: after 350 us the deck runs at reltol 2e-3 and trtol 5, the setting that the cmrr bench
adopted for the same kind of stop. In plain ngspice runs of the decks that ``signoff sim``
wrote, samples 2 and 3 then ran through, in 194 and 204 CPU seconds (0.071 and 1.98 mV), and
in the row's own run all three samples ran (the note *Channel settling in mismatch*).
Moving the loosening from 350 us to 60 us, once the bias is up, saved 0 to 10% in one run of
each sample and left the release of reset at the looser tolerance, so it was not adopted.
Running the whole deck at reltol 2e-3 and trtol 5 from time zero ran samples 1 and 3 in 214 and
191 s against 229 and 215 s in the ``signoff sim`` run, but moved their figures from 1.87 and
1.98 mV to 2.09 and 2.13 mV, so it was not adopted either.

With the extracted core
-----------------------

In the ``.ci/run`` of commit 598fe7d (2026-12-25), the first with the drawn core's extracted
netlist in every bench, sample 2 stopped again with "timestep too small" at 1.39016 ms,
"trouble with node xdrv_ben.net1". Plain ngspice runs of the deck
that run wrote, with only the option after 350 us changed:

=============================  ==========  ============
after 350 us                   CPU         sample 2
=============================  ==========  ============
reltol 2e-3, trtol 5 (as run)  148 s       stopped
reltol 2e-3, trtol 4           234 s       1.343 mV
reltol 1.5e-3, trtol 5         232 s       1.349 mV
reltol 2e-3, trtol 5, trap     157 s       1.005 mV
=============================  ==========  ============

The deck now loosens to reltol 2e-3 and trtol 4, whose figure agrees with the tighter reltol
to 0.006 mV. Samples 1 and 3 ran through at trtol 4 as well, in 251 CPU seconds each (2.55 and
5.15 mV, against 2.65 and 5.24 mV at trtol 5 in that ``.ci/run``). Trapezoidal integration was not adopted, since its figure differs by a quarter
from both.
