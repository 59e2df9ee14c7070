Design review
=============

The plan of the channel was reviewed before design by working concrete cases through it at the
worst corners. Each finding below is kept with its failing case, its severity, the fix taken (or
the reason for none) and the bench or run that covers it. Rows R11 and R12 came from a second
reading of the plan and the specification, with nothing simulated. Rows R13 to R24 came from the
second round of the review, after the first transistor-level cut had run in CI on a fresh clone
and single devices had been measured in ``.op`` and ``.noise``; where a later row changes an
earlier fix, the earlier row says so. Row R25 came from reading the waveforms of the worst
mismatch sample of the startup bench around the release of reset. Rows R27 to R33 came from
the third round, after the second cut had run in CI on a fresh clone: a reading of the
netlists, benches and waveforms of that run for faults between the parts, and two runs of the
macro in modes that no bench reached (asleep after a burst, and powered up with enable high).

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
       chopper switches) and Cin went from 20 pF to 300 pF (R16). The noise estimate carries the
       resistor and its thermal noise with Cg taken from the simulated netlist. The noise row
       stays unmet and open, with its three attempts in ``doc/noise_attempts.rst``.
     - noise bench (prints the estimate and each part, Cg, and the resistor measured by a
       chopped transient); the folding tests in ``tests/test_fold_noise.py``
   * - R2
     - The same resistor shunts the summing nodes and lowers the loop gain below a few tens of
       Hz, so a large Cg costs 1 kHz gain at the slow corners.
     - blocking
     - Cg under 50 fF with Cin of 300 pF, where the resistor's shunt corner is under 1 Hz.
     - gain and function rows, chopped transients that see the switched capacitance
   * - R3
     - A reset that only shorted Cf would close the main loop at a feedback factor near 1 with
       Cin on the output, where the loop has almost no phase margin, and release would capture
       the oscillation.
     - blocking
     - Reset shorts Cf and also ties both summing nodes to a buffered copy of vcm, so the loop
       is open during reset and starts from vcm at release.
     - function rows (ready, settled); the loops bench for the recording loop
   * - R4
     - The power-down budget left out the clock generator, and long NMOS devices at Vgs = 0 leak
       several nA a square at fast_1p32V_70C.
     - serious
     - Every analog branch is cut by a short-channel header or footer, chop is gated at the
       first gate of the clock generator, and control lines are held at defined levels.
     - powerdown row, from a transient with chop running; the first cut missed it at 220 nA,
       the sequencer's leakage, which R20 mends (``doc/failures/powerdown_sequencer.rst``)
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
     - passband row; loops bench; the ripple row at 30 samples
       (``doc/failures/ripple_mismatch.rst``)
   * - R7
     - vcm runs from about 0.38 V to 0.8 V over the corners, where short-channel NMOS switches
       have no overdrive.
     - serious
     - First cut: chopper and reset NMOS at L = 0.5 um, with a PMOS half in the chopper for the
       high-vcm corners. Reversed by R13: NMOS at L = 0.13 um, buying on-resistance with width,
       and no PMOS half; vcm is at most 0.66 V (fast_1p32V_70C), so the NMOS keeps 0.66 V of
       gate drive.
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
     - Symmetric choppers with half-size dummies. ``make settled-offset`` (model, 2026-12-25)
       puts the offset at 33 mV at typ_1p20V_27C and 54 mV at slow_1p08V_0C without mismatch,
       from a chopped imbalance of 1.3 to 2.1 pA that the drawn core shows at every corner
       (``doc/model.rst``). Unmet outside CI, listed in ``signoff/pending``.
     - ``make settled-offset`` (model); model_gain row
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
     - Partly fixed. The pseudo-resistor gates now follow a pA replica bias (R18), so the
       stacks' saturation current is 0.56 to 2.3 pA over the corners and an imbalance of 1 pA
       moves a summing node by tens of mV, not volts. Not fixed in mismatch: in ``make
       settled-offset`` (10 samples at typ_1p20V_27C, extracted core) sample 3 carries 7.9 pA
       against the stacks' range of 3.8 pA, so an output reaches a rail within seconds of
       ready, and sample 4 stopped in the solver (``doc/model.rst``). Listed as unmet in
       ``signoff/pending`` (imbalance_drift).
     - ``make settled-offset``; low_corner bench
   * - R12
     - Reset joins the outputs, the summing nodes and the CMFB's own reference. cmfb_out then
       compares vcm with itself and cannot correct the output stage's common-mode current, which
       flows into the vcm replica and lifts vcm, so the input pair's tail is starved after
       release for as long as R times Cin.
     - serious
     - Fixed. The reset switches are fed from vcmb, a buffer in the bias block that sources
       4.5 uA and sinks 10 uA within 3 mV, and vcm feeds gates only.
     - function rows; the own row settled_channel in 3 mismatch samples; the startup bench's
       10 mismatch samples of the second cut (``doc/startup_mismatch.rst``)
   * - R13
     - On NMOS chopper switches and dummies at L = 0.5 um leak through their gates into the
       summing nodes: with reset closed, 13 pA (typ_1p20V_27C) to 62 pA (fast_1p32V_70C) a
       node. Through TOhm pseudo-resistors there is no operating point near vcm; low_corner
       read its figure from ngspice's transient fallback.
     - blocking
     - Chopper and reset NMOS at L = 0.13 um (switches 1u/0.13u, dummies 0.5u/0.13u), PMOS
       halves removed (their well junctions leaked about 0.3 pA each at slow_1p08V_70C), a
       gate-current compensation device at each summing node, and the channel's wire loads
       (R24) in place when the leakage is read.
     - noise bench (leak_pa and leak_gross_pa, from the operating point at every corner);
       low_corner at every corner from the circuit's own operating point
       (``doc/failures/summing_node_operating_point.rst``)
   * - R14
     - The noise estimate left out the leakage's shot noise: 62 pA a node into 20 pF is about
       16 uVrms.
     - serious
     - 2qI of each summing node's gross DC current (every current that meets there, the
       compensation device's included) at the operating point, referred through Cin.
     - noise bench (leak_uvrms); ``tests/test_fold_noise.py``
   * - R15
     - The kit's PMOS flicker corner lies at 150 to 400 kHz, above the 50 kHz chopper, so the
       pair's flicker at 50 kHz and its odd harmonics folds into the band: about
       sqrt(97/WL) uVrms for a device of WL um2, 4.4 uV at 5 um2.
     - blocking for the noise row
     - Pair kept near 5 um2 (10u/0.5u), Cin about 300 pF a side; the estimate prints each
       device's share, largest first. With the switched capacitance against it, no pair area
       brings the estimate near 3 uVrms at a channel area that a recording array can hold.
       The three attempts fit the pair's share as 85/A + 3.5 uV^2 (A in um2), whose constant
       is thermal; with the sinks and sources that leaves a floor of 3.2 uVrms at any area at
       the present first-stage current. The row stays unmet with three recorded attempts, and
       the limit stays.
     - noise bench (amp_uvrms and the three largest device shares); ``doc/noise_attempts.rst``
   * - R16
     - The switched input capacitance sets Cin: Cg 43.6 fF with Cin 20 pF gives 60 uVrms.
     - blocking
     - Cin = 100 Cf from identical 44.7 um by 44.7 um cap_cmim units, about 300 pF a side
       (0.4 mm2 of MIM a channel).
     - noise bench (switched_uvrms, cg_ff, noise_gain); README states Cin and the area
   * - R17
     - A small input pair misses the ripple row: at 1 um2 about 400 mVpp from the pair alone in
       the worst of 30 samples, with the upper corner near 9 kHz.
     - serious
     - Pair near 5 um2; folded-cascode sinks 17u/4u and sources 6u/2u, long and wide; Miller
       capacitors 8.4 pF so that the upper corner sits near its floor at slow_1p08V_70C.
     - ripple row at 30 samples; passband row
   * - R18
     - A fixed pseudo-resistor stack cannot carry the leakage at slow_1p08V_0C: 0.1 to
       0.27 pA drops 125 to 180 mV, lifts the input common mode and puts the tail in triode.
     - blocking
     - Pseudo-resistor gates driven from a replica fed with 1 nA scaled from the bias, so each
       stack's saturation current follows the corner (0.56 to 2.3 pA); vcm lowered by about
       20 mV for the tail's margin at the higher summing-node level.
     - noise and loops benches print sum_dc_mv at every corner, the loops bench tail_margin_mv
       (R29); the own row tail_margin (at least 50 mV); low_corner
   * - R19
     - With Cin at 300 pF the electrode's 8.2 nF takes about 0.3 dB from the source.
     - serious, if gain were read from the source
     - Gain is defined at the channel's pins, as the benches measure it; the README gives the
       gain at the pins and the electrode's divider from the source.
     - gain and function rows; README
   * - R20
     - The sequencer's kit cells leak about 190 nA in power-down at fast_1p32V_70C.
     - serious
     - Sequencer on a rail behind a header switched by enable, its reset held until the rail is
       up, always-on holds on bias_en (low), rst (high) and ready (low), and a clock gate that
       stops it once ready is high.
     - powerdown row; restart bench (own rows restart_ready and restart_again)
   * - R21
     - Bench drives made ngspice stop at lines that only drive gates, and the stops were
       listed against the sign-off tool.
     - serious
     - Kit buffer cells on every control pin; PWL chop and enable edges in the macro decks;
       ``uic`` and ``rshunt`` removed where the circuit has an operating point; each deck run at
       all four corners; no pending row that blames the sign-off tool. The noise bench took a
       1e15 Ohm rshunt back after R25 (``doc/failures/summing_node_operating_point.rst``).
     - every row measured at every corner in CI (``doc/failures/solver_stops.rst``)
   * - R22
     - A bench printed its starting value when its measurements failed (the loops bench printed
       1000 degrees at slow_1p08V_0C).
     - serious
     - Every bench prints a figure only once its measurement succeeded; a failed search or
       analysis prints an error and no figure.
     - loops and low_corner at every corner; the noise bench's search; the post-script tests
   * - R23
     - The sign-off run took about 300 CPU minutes, twice what a 2-core runner can give.
     - serious
     - Whole-macro decks at ``reltol=1e-4 trtol=7``, with reltol loosened once the sequencer's
       clock gate has stopped it; function ends one tone period after ready; power averages ten
       chop periods; passband and cmrr in one multi-tone transient each; only read nodes saved;
       gain, passband and cmrr at reltol 2e-3 (``doc/failures/solver_stops.rst``). Four CI runs
       of that work used 196.4 to 220.4 CPU minutes; with the startup and power decks folded
       into the function run (R28), the CI run of aedc232 used 151.5, the supply detector's
       decks included (R33). With the drawn core, the model, the logic, the flow and four faults
       the run of d670aa1 used 200.6; the function deck at reltol 2e-3 after ready and the
       model bench's gain transient at 4e-3 brought the run of 083e6e4, named in the README, to
       164.3 (``doc/failures/cpu_budget.rst``).
     - ``.ci/run`` prints the run's CPU total; README gives the figure of the CI run
   * - R24
     - The schematic carried no wire loads, so Cg, the summing nodes and the phase lines were
       optimistic.
     - serious
     - Estimated wire capacitors (kit ``cparasitic``) on the summing nodes, input gates,
       chopper phase lines, first-stage outputs and Miller nodes, each with its route estimate
       at 0.17 fF/um beside it; they leave a block once it is drawn.
     - noise bench's Cg and cp_ff; extracted figures once the core is drawn
   * - R25
     - In reset, a switch joined each summing node to its output and another to vcmb, so the
       summing node sat on a divider and the main loop closed at a feedback factor near 1/2,
       fast enough to null the input pair's offset in each chopper phase. At release that
       offset (4.4 mV in the worst sample) was on the summing nodes and the outputs moved by
       about 100 times it (-0.36 V), then relaxed through the pseudo-resistors: settled 100.3
       mV in one of 10 mismatch samples.
     - serious
     - Fixed. Each plate of Cf goes to vcmb through its own switch; no switch joins an output
       to a summing node (``doc/failures/reset_captured_offset.rst``).
     - function rows; settled_channel in 3 mismatch samples and ``make settle-mismatch`` in 10
       (``doc/settle_channel.rst``); cmrr (stretch) in 10 samples
   * - R26
     - In the 10 cmrr mismatch samples the output's DC, 90 us after reset opens, lies between
       -179 and +128 mV (1.8 mV and less referred to the input) and moves toward zero by up to
       8.5 mV over the following millisecond; the ripple of the same samples is up to 259 mVpp.
       The cause is not established: the ripple fed back through Cf and demodulated by the input
       chopper is one candidate, the input chopper's charge-injection imbalance (R11) another.
     - to be measured
     - Open. The model's settled-offset record (R9, R11) measures the chopped imbalance at the
       summing nodes, 1.3 to 2.1 pA without mismatch and up to 7.9 pA in mismatch, which fits
       the second candidate; the first is not measured (signoff/pending: settled_offset,
       imbalance_drift).
     - cmrr (stretch) run at 10 samples; ``doc/failures/solver_stops.rst``
   * - R27
     - The startup bench's -50 mV was a constant source, which the operating point put across
       the electrode's 8.2 nF, so inp stayed at 0 and the settled row measured a symmetric
       circuit (2.6 to 6.6 uV of differential output at the four corners).
     - blocking
     - Ready, settled and active power come from the function run, whose +50 mV drift is a PWL
       step while the channel sleeps. The 1 kHz tone is fitted to the chop-period averages from
       ready to 2 ms and taken out of the record before the settled averages. An own row,
       settled_channel, holds the settled change in 3 mismatch samples at typical on a channel
       deck with a -50 mV step while asleep and bias_en and rst from kit buffers at the
       sequencer's chop edges.
     - function rows at every corner; settled_channel; ``make settle-mismatch`` (10 samples,
       ``doc/settle_channel.rst``); ``tests/test_measure.py`` and ``tests/test_post.py`` (a known
       step with and without a tone)
   * - R28
     - The startup and function decks repeated the same wake-up of the whole macro: 57 and 40
       of 184 CPU minutes, before the drawn core, the model, the logic, the flow and three more
       faults.
     - serious
     - The startup and power decks are gone; one function run per corner, to 2.03 ms, gives
       gain, ready, settled and power (ten whole chop periods while recording).
     - ``.ci/run`` prints the run's CPU total; README gives the figure of the CI run
   * - R29
     - The loops and noise benches read the tail device inside chopota (``@n...xtail...``),
       which an extracted netlist renumbers, so the tail margin and the noise rows would stop
       on the drawn core.
     - blocking at extraction
     - The tail's drain is the net ``tail`` of chopota, which the drawn core must label. The
       loops bench judges saturation on a probe copy of the tail placed in the bench, on
       independent sources set from the accepted operating point and checked against the
       net voltages; the tail_margin row reads it. The noise bench prints the tail's Vds from
       nets only, since any extra element there lost a search level's operating point
       (``doc/failures/tail_probe_operating_point.rst``). Still to follow: the noise bench's
       list of device shares names devices inside the core, which the extraction will rename.
     - loops and noise at every corner; ``tests/test_tail_probe.py``
   * - R30
     - The loops bench analysed a phase whose operating point it had rejected, and with no
       phase settled would print its starting values (1000 degrees, 0 mV).
     - serious, latent
     - The deck records each phase and runs a phase's analyses only once it settled; the
       post-script prints the figures only when both phases settled.
     - loops at every corner; ``tests/test_loops_post.py`` (no phase, one phase, garbled
       records)
   * - R31
     - The vcm buffer (two-stage Miller, 1.9 pF, sized for 50 pF) drives both summing nodes and
       Cf plates through the reset switches, and the pseudo-resistor gate servo drives 1000
       replica fingers and every stack; neither showed a phase margin.
     - serious
     - The bias block brings each amplifier's feedback input out as a port (vcmb_sense,
       vpr_replica), tied in the channel, and the loops bench breaks the loops there. No
       circuit change was needed.
     - rows vcmb_pm (worse of the reset and recording loads) and vpr_pm at every corner
   * - R32
     - Power-down current was measured only from power-up, never after a burst.
     - checked, holds
     - None needed: a run at fast_1p32V_70C that woke the macro to ready, dropped enable and
       averaged over ten chop periods 100 to 500 us later drew 32.1 to 32.4 nA, against 31.3 nA
       from power-up.
     - that run, recorded here; powerdown row from power-up
   * - R33
     - With enable high at power-up, the reset hold compares the cut rail with vdd and so lets
       the sequencer go at any supply (0.27 to 0.41 V); at slow_1p08V_0C ngspice stops in the
       flip-flops as their rail ramps.
     - serious
     - Fixed on the third attempt (``doc/failures/powerup_enable_high.rst``). A detector of
       the NMOS and PMOS thresholds in series, with rhigh loads and a Schmitt trigger, holds the
       header off, and so the cut rail at vss, until enable is high and the supply is up; it
       releases at 0.67 to 0.92 V on a 10 us ramp. The decks carry a comb of breakpoints where the detector turns
       the header on, since ngspice found no solution there from a long step.
     - own rows powerup_ready and powerup_release at every corner; restart rows; powerdown
   * - R34
     - The wiring of gp and gn adds to Cg, and a chopper's b lines couple to one summing node
       more than the other, so Cg changes from phase to phase.
     - serious
     - Found in the first extraction: 53.9 and 56.5 fF in the two phases
       (``doc/failures/gate_line_coupling.rst``). Grounded lines between the chopper's lines,
       and the b lines made the pair's own gate lines; the phases now differ by 0.6 fF at
       typ_1p20V_27C.
     - own rows core_cg and core_gm of ``signoff/chopota.toml`` on the extracted core
   * - R35
     - The kit's DRC deck gave no marker for a 0.21 um Metal1 gap between two lines wider than
       0.3 um, where it flags the same gap beside a narrow line.
     - checked, holds
     - The project's rule script measures the spacing beside every wide line itself and found
       no such gap in the drawn core (``doc/layout.rst``).
     - own row rule_wide_space; ``tests/test_layout_rules.py`` (two wide lines)
   * - R36
     - An extracted core renumbers its devices and moves the solver's path, so benches whose
       operating point was marginal on the schematic may lose it.
     - serious
     - The loops bench lost phase 1 at typ_1p20V_27C and now carries the noise bench's 1e15 Ohm
       shunt (``doc/failures/loops_extracted_operating_point.rst``); every bench of the channel
       runs on the extracted core in CI.
     - every row of ``signoff/sibchopamp.toml`` at every corner
