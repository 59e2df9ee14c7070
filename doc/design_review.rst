Design review
=============

The plan of the channel was reviewed before design by working concrete cases through it at the
worst corners. Each finding below is kept with its failing case, its severity, the fix taken (or
the reason for none) and the bench or run that covers it. Rows R11 and R12 came from a second
reading of the plan and the specification, with nothing simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The input chopper moves each input gate capacitance Cg between the summing nodes at
       100,000 transitions a second. That is a resistor of about 1/(4 fchop Cg) between the
       summing nodes, and its sampled kT/C noise is tens of uVrms over 10 Hz to 5 kHz against
       3 uVrms. Held-phase ``.noise`` shows none of it.
     - blocking
     - Topology kept as specified. Cg is held under 50 fF (input pair of 5 um2 each, narrow
       chopper switches) and Cin is 20 pF. The noise estimate carries the resistor and its
       thermal noise with Cg taken from the simulated netlist. The noise row stays unmet and
       open, with its attempts in ``doc/noise_attempts.rst``.
     - noise bench (prints the estimate and each part, Cg, and the resistor measured by a
       chopped transient); the folding tests in ``tests/test_fold_noise.py``
   * - R2
     - The same resistor shunts the summing nodes and lowers the loop gain below a few tens of
       Hz, so a large Cg costs 1 kHz gain at the slow corners.
     - blocking
     - Cg under 50 fF with Cin of 20 pF.
     - gain and function rows, chopped transients that see the switched capacitance
   * - R3
     - A reset that only shorted Cf would close the main loop at a feedback factor near 1 with
       Cin on the output, where the loop has almost no phase margin, and release would capture
       the oscillation.
     - blocking
     - Reset shorts Cf and also ties both summing nodes to a buffered copy of vcm, so the loop
       is open during reset and starts from vcm at release.
     - startup (settled) and function rows; the loops bench for the recording loop
   * - R4
     - The power-down budget left out the clock generator, and long NMOS devices at Vgs = 0 leak
       several nA a square at fast_1p32V_70C.
     - serious
     - Every analog branch is cut by a short-channel header or footer, chop is gated at the
       first gate of the clock generator, and control lines are held at defined levels.
     - powerdown row, from a transient with chop running; it is missed at 220 nA, the
       sequencer's leakage (``doc/failures/powerdown_sequencer.rst``), and stands in
       ``signoff/pending``
   * - R5
     - A drift applied before the run sits across the electrode itself, and a drift stepped
       after ready asks volts of the output. The electrode node also had no DC path.
     - serious
     - The function bench drifts the electrode while the channel sleeps, then enables it and
       records after ready. The bench alone gives the electrode side of Cin 1e15 Ohm to ground.
     - function row
   * - R6
     - A first-stage gm of 75 uS at 2.5 uA is above the weak-inversion ceiling, which lowers the
       loop bandwidth at slow_1p08V_70C.
     - serious
     - Cm is sized from the simulated pair at slow_1p08V_70C; the loop crossing is checked there.
     - passband row; loops bench; the ripple row, which the worst mismatch samples miss
       (``doc/failures/ripple_mismatch.rst``)
   * - R7
     - vcm runs from about 0.38 V to 0.8 V over the corners, where short-channel NMOS switches
       have no overdrive.
     - serious
     - Chopper and reset NMOS at L = 0.5 um, with a PMOS half in the chopper for the high-vcm
       corners.
     - gain and noise rows at every corner
   * - R8
     - A pseudo-resistor of many squares with its wells on its own sources puts its well
       capacitance across Cf and lowers the gain.
     - serious
     - Wells tied to vdd.
     - gain row (schematic now; extracted once the core is drawn)
   * - R9
     - A DC current imbalance at the summing nodes, times the pseudo-resistance, gives a settled
       output offset that develops over seconds, far beyond the benches.
     - serious
     - Symmetric choppers with half-size dummies. The prediction comes with the model, which
       is not built yet, and stands in ``signoff/pending``.
     - model make target (pending)
   * - R10
     - The first-stage output common mode can leave its cascode window at the fast corner.
     - minor
     - The first stage output is held at the gate voltage of a replica of the second-stage
       device, set by a long-channel NMOS so that it stays inside the window at every corner.
     - loops and gain rows at every corner
   * - R11
     - A charge imbalance of the choppers of 10 aC an edge is about 1 pA at 100,000 edges a
       second. Through a pseudo-resistor of hundreds of GOhm (slow or cold) it ramps each Cf
       towards volts, and an output reaches a rail about 100 ms after ready, while every bench
       of a few ms passes.
     - serious
     - Still open. The stack measures 0.13 TOhm at fast_1p32V_70C and 94 TOhm at slow_1p08V_0C,
       so the case holds with more margin than it assumed, and the channel's DC operating point
       already shows the summing nodes hundreds of mV from vcm from leakage alone
       (``doc/failures/low_corner_leakage.rst``). A pseudo-resistor biased from a replica that
       tracks the corners, and a mismatch row on imbalance current times resistance, are to come.
     - ``signoff/pending`` (imbalance_drift); low_corner bench
   * - R12
     - Reset joins the outputs, the summing nodes and the CMFB's own reference. cmfb_out then
       compares vcm with itself and cannot correct the output stage's common-mode current, which
       flows into the vcm replica and lifts vcm, so the input pair's tail is starved after
       release for as long as R times Cin.
     - serious
     - Fixed. The reset switches are fed from vcmb, a buffer in the bias block that sources
       4.5 uA and sinks 10 uA within 3 mV, and vcm feeds gates only. Mismatch samples on the
       startup bench are not built yet.
     - startup and function rows; ``signoff/pending`` (startup_mismatch)
