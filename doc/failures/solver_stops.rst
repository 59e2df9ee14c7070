Transient solver stops on the chopped benches
=============================================

Chopped transients of the channel and of the macro sometimes stop with "timestep too small"
in ngspice 45, at a node that is driven by the bench through a resistor or by a kit buffer
(ben, rst, chop, enable). The same deck runs at one corner and stops at another, and a small
change elsewhere in the netlist moves the failure to another corner. The whole macro at
slow_1p08V_0C also had no operating point while asleep.

Cause: not found. The failures follow the switching events of the clock generator and the
sequencer under the tight tolerances that the kit flip-flops need.

Measures taken in the first cut: a clock generator built from plain inverter delays
(``doc/failures/clkgen_timestep.rst``), vntol = 1e-5 for every run, looser tolerances on the
channel decks, and on the macro decks every node starting from zero (``uic``) and 1e13 Ohm from
every node to ground.

Second cut: the stops at gate-only lines came from the benches' drives, control inputs fed
through 100 Ohm into about 20 fF, a pole of a few ps. Every control pin is now driven by a kit
buffer cell (sg13g2_buf_2) from a PWL or pulse source; the macro decks take chop and enable from
PWL edges cut into five segments with breakpoints after them
(``gated_rail_solver_stops.rst``). ``uic`` and ``rshunt`` are gone: the channel decks start
with the bias enabled, since the sleeping channel has no operating point (its summing nodes
float), and the startup, function and power decks ramp the supply from zero, so the sleeping macro
starts from the trivial all-zero point. The bias_start deck keeps ``uic``, because its row is
the start-up of the bias from every node at zero. Each deck was run at all four corners before it was trusted.

Third cut: tolerances and CPU
-----------------------------

The CI run of the repaired channel took 197.9 and 203.2 CPU minutes in two runs, against a
budget of 200, and its cmrr sample 10 stopped at 420 us. The runs below measured what the
channel decks' settings cost. Each is a plain ngspice run, on one core with up to seven others
busy, of a deck that ``signoff sim`` wrote at typ_1p20V_27C; "stopped" is "timestep too small".
The machine's speed drifts with its host's load: the gain deck at reltol 2e-3 took 139 s alone
and 109 to 121 s as eight copies at once a few minutes later, and 158 s in a CI run. So the
seconds below compare only runs made together, and the counts of iterations and points, which
do not drift, are the steady measure.
They show where the time goes: in ``rusage``, device evaluation (matrix load) took 146 of the
160 s of the gain deck, 1.28 ms an iteration for its 278 MOS devices (266 in the channel, 12 in
the bench's buffers), and 4.1 ms an iteration for the 696 of the startup deck (354 of them in
the sequencer's kit cells, 68 in its power domain).

.. list-table::
   :header-rows: 1
   :widths: 22 36 42

   * - Deck
     - Setting
     - Result
   * - gain
     - as built: reltol 1e-3, trtol 7, maximum step 200 ns
     - 160 to 168 s; 18521 accepted and 6561 rejected points, 113433 iterations; 39.9038 dB
   * - gain
     - maximum step 1 us
     - 145 s, 39.9049 dB
   * - gain
     - maximum step 2 us
     - stopped at 270 us
   * - gain
     - maximum step 1 us, trtol 10
     - stopped at 550 us
   * - gain
     - maximum step 1 us, vntol 1e-4
     - stopped at 630 us
   * - gain
     - vntol 1e-4
     - 173 s: no saving
   * - gain
     - itl4 5, 20 or 40
     - 177, 163 and 174 s with the same 113433 iterations: no point needed ten Newton
       iterations, so the rejected points are truncation-error rejections
   * - gain
     - input capacitor as 10 units of ten times the area (timing only, not a design)
     - 164 s: the 200 unit capacitors cost little
   * - gain
     - **reltol 2e-3** (adopted, with passband)
     - 13990 accepted and 3220 rejected points, 77939 iterations (31% fewer); 39.9040 dB. gain and
       passband then ran at all four corners (``signoff sim``), every figure within 0.002 dB
       of the CI run at 1e-3
   * - cmrr, 10 samples
     - reltol 2e-3, trtol 7
     - sample 2 stopped at 130.15 us; sample 10 ran, 149 s, 83.3 dB
   * - cmrr, 10 samples
     - reltol 1e-3, trtol 5
     - all ran, 77.13 to 102.35 dB; sample 2 took 228 s
   * - cmrr, 10 samples
     - **reltol 2e-3, trtol 5** (adopted)
     - all ran, 77.87 to 108.15 dB; sample 2 took 156 s. Against the run at 1e-3, the worst
       sample (2) moved by 0.8 dB, but samples above 80 dB moved by up to 17 dB (sample 4: 100.3
       and 83.3 dB): there the figure is at the transient's numerical resolution
   * - ripple, 30 samples
     - reltol 2e-3, trtol 7
     - sample 28 stopped at 80.16 us; the deck stays at 1e-3
   * - startup
     - as built
     - 868 s in ``signoff sim``; in a plain run with ``rusage``, 274 s up to 400 us (reltol 1e-4)
       and 680 s after it (reltol 1e-3) for 1.63 ms; ready 345.001 us
   * - startup
     - maximum step 1 us
     - 890 s: 19% fewer accepted points, but 197k iterations against 208k
   * - startup
     - reltol 2e-3 after ready
     - 816 s, settled 0.0026 mV; not adopted: 6% for a deck whose looser tolerances once stopped it
   * - function
     - as built; maximum step 1 us; reltol 2e-3 after ready
     - 623 s, 667 s (39.9036 dB), 608 s (39.9036 dB); neither change adopted
   * - startup and function, four corners
     - reltol 3e-4 up to ready and 2e-3 after it
     - both stopped at slow_1p08V_0C (startup at 25.01 us, just after the enable edge;
       function at 0.25 us, in the supply ramp); at the other corners ready rose at 345 us and
       the gain read 39.860 to 39.904 dB. Not adopted

The startup and function rows above come from runs made at different times, so their seconds
also carry the machine's drift; in the ``rusage`` runs the startup deck needed 208k iterations
as built and 197k at a maximum step of 1 us.

The stops of the channel decks fall at a chop edge (270, 420 and 550 us) or about 150 ns after one
(80.16 and 130.15 us), when the clock generator's output phases switch. A waveform of the gain
deck around 130 us (first-stage outputs, Miller inputs, gates of the pair and the phase lines)
shows no node slewing to a rail in the dead times: the pair's gates step by about 10 mV at
each input-phase edge and the first-stage outputs by 2 mV. The cause of the stops is still not
found; a setting is trusted only once it has run at every corner and sample of its bench.

A diagnostic run, not a design: with linear 40 fF capacitors in place of the MOS capacitors of
the clock generator's delay lines, two of five stopping cases ran through (ripple sample 28 at
reltol 2e-3; cmrr sample 10 at 1e-3 and trtol 7), and three still stopped (the gain deck at a
maximum step of 2 us, and of 1 us with trtol 10, at 270 us; cmrr sample 2 at 2e-3 and trtol 7,
now at 90.16 us instead of 130.15 us). The delay lines' MOS capacitors are therefore not the
one cause. At the stop of ripple sample 28 the output phase's delay line was switching (its
inner nodes between -0.02 and 1.16 V), and over the last five points every node stayed within
50 mV of the rails (the highest, the delay line's output out1_late, at 1.246 V).

Further diagnostic runs on three of the stopping cases (ripple sample 28 at reltol 2e-3, cmrr
sample 2 at 2e-3 and trtol 7, the gain deck at a maximum step of 2 us): the bias block's three
rppd resistors as ideal resistors of their operating values at typ_1p20V_27C (79.4, 235.2 and
360.1 kOhm) did not clear the gain and cmrr cases; ``rshunt=1e12`` cleared the cmrr case only;
``method=trap``, ``klu`` and ideal drives of ben and rst cleared neither; the ripple case, the
most marginal, ran in every variant. The gain case stops at the chop edge at 270 us after three
steps of the full 2 us; over its last accepted steps the nodes that moved most were the
midpoints of the clock generator's stacked gates, near 0.8 V and drifting by about 10 mV a step
between edges.

The cmrr samples of the adopted run also show the output's DC in each sample: from -179 to
+128 mV (20 us averages from 90 us after reset opens), moving toward zero by up to 8.5 mV by
the end of the window (design review R26).
