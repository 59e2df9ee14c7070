# sibchopamp

sibchopamp is one recording channel of an in-vitro microelectrode-array chip, a hard macro on
IHP SG13G2 built from sg13_lv devices on one 1.08 to 1.32 V supply (0 to 70 C). It amplifies the
electrode signal by 40 dB over 10 Hz to 5 kHz with a chopper-stabilised, capacitive-feedback
amplifier, blocks the electrode's DC with its input capacitors, and sleeps between recording
bursts. A small sequencer wakes it in a counted number of chopper cycles and raises `ready`.

```
 inp ──Cin──┬──────────┐                       ┌──────────────┬── outp
            │ CHin  ┌──┴───────┐ CHout ┌───────┴──┐           │
            ├──▶──▶ │ chopota  │ ─▶──▶ │ ota_out  │ (Miller)  │
 inn ──Cin──┤       │ + cmfb_fc│       │+cmfb_out │           ├── outn
            │       └──────────┘       └──────────┘           │
            ├── Cf ∥ pseudores (each side) ───────────────────┘
            └── reset: a switch from each plate of Cf to vcmb
 Cin: 100 units of cap_cmim, 300 pF a side; Cf: one unit
 bias: beta multiplier on rppd, start-up, vcm and its buffer vcmb, power-down switches
 clkgen: chop gated by enable, non-overlapping phases for CHin and later ones for CHout
 sequencer (SystemVerilog, kit cells): enable, chop → bias_en, rst, ready
```

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | electrode and reference, through Cin only |
| outp, outn | analog out | differential around vcm into 2 pF; pulled to vss in power-down |
| chop | digital in | 50 kHz, 50% duty; may keep running in power-down |
| enable | digital in | asynchronous, low is power-down |
| ready | digital out | high once the output is valid |

## Design

- Cin is 100 identical 44.7 um by 44.7 um cap_cmim units (300 pF a side) and Cf is one unit
  (3.0 pF), so the gain rests on a ratio of equal units. The channel's MIM is about 0.42 mm²,
  nearly all of it Cin.
- The first stage is a PMOS-input folded cascode (input pair 10u/0.5u in two fingers, 5 um² a
  device; sinks 17u/4u, sources 6u/2u, both long so that their offset referred to the input
  stays small). The input chopper is NMOS only (1u/0.13u with 0.5u/0.13u dummies), since the
  summing nodes sit low enough that a PMOS switch adds gate capacitance and leakage for little
  conductance. The capacitance that it switches at each input gate is 45 to 47 fF.
- The second stage is two Miller-compensated NMOS common-source halves with 8.4 pF of cap_cmim
  each. Each stage has its own continuous-time CMFB; the first stage output is held at the gate
  voltage of a replica of the second-stage device.
- Stacked PMOS pseudo-resistors (0.15u/1u, two in series) with their n-wells on vdd set the low
  corner. Their gates come from a replica in the bias block that holds about 1 pA through a copy
  of the stack, so their conductance follows the corners instead of the threshold.
- A small PMOS with its gate on vss draws gate current out of each summing node against the
  input pair's gate current into it.
- Reset ties each plate of Cf to vcmb, a buffered copy of vcm, through its own switch, so Cf is
  cleared, the loop is open in reset, the summing nodes start from vcmb at release rather than
  from a captured offset, and the CMFB reference is not loaded.
- The first stage `chopota` (both choppers and the folded cascode) is drawn by a KLayout script
  with the kit's PCells, 23.2 um by 57.8 um (1341.6 um²). Its input pair is a common centroid of
  four fingers a side with dummies at the ends, the sinks are a two-row common centroid, and both
  choppers are mirrored about the core's axis (`doc/layout.rst`).
- The sequencer sits behind a PMOS header in its own power domain, with always-on holds on
  bias_en, rst and ready, so the channel asleep draws tens of nA. A supply detector (a long
  PMOS diode and a long NMOS comparator on 6 MOhm rhigh loads, then a Schmitt trigger) keeps
  the header off until the supply has passed |Vtp| + Vtn, so the flip-flops leave reset on a
  good supply even when enable is high from power-up.

### Operating point per corner

Schematic, from the `.ci/run` named under Results: vcm and vcmb from the bias_start bench, the
outputs and summing nodes from the noise bench at the channel's own closed-loop operating
point, the tail margin from the loops bench.

| corner | vcm (V) | vcmb (V) | outputs (V) | summing nodes (V) | summing nodes above outputs (mV) | tail margin (mV) |
|---|---|---|---|---|---|---|
| typ_1p20V_27C | 0.544 | 0.544 | 0.543 | 0.571 | 28.3 | 70.9 |
| slow_1p08V_0C | 0.411 | 0.412 | 0.407 | 0.435 | 28.4 | 55.8 |
| slow_1p08V_70C | 0.372 | 0.373 | 0.373 | 0.403 | 30.3 | 65.3 |
| fast_1p32V_70C | 0.656 | 0.655 | 0.658 | 0.680 | 21.5 | 104.9 |

The tail margin is the input pair's tail drain-source voltage, taken from nets, less the
saturation voltage of a copy of the tail placed in the loops bench at the same terminal
voltages, the worse of both chopper phases. The net leakage into each summing node is 0.9 to
2.5 pA, and the currents that meet there, counted without sign for their shot noise, add up to
1.0 to 10.5 pA. The noise bench solves the summing-node level to a few mV; the loops bench,
at a coarser tolerance, puts it 23 to 42 mV above the outputs.

Block notes are in `doc/`, the failures met on the way and their fixes in `doc/failures/`, and
the design review table in `doc/design_review.rst`.

## Results

The first stage `chopota` is drawn (`doc/layout.rst`), and every bench of the channel simulates
its extracted netlist with the other blocks from their schematics; "extracted core" below means
that view. The figures come from one `.ci/run` on a fresh clone of commit 083e6e4 on
2026-12-25 with an empty HOME, that is `signoff run -j 4` of `signoff/chopota.toml` (kind
analog, the drawn core) and of `signoff/sibchopamp.toml` with the limits locked for sibchopamp.
Their last lines were SIGNOFF PASS for chopota and SIGNOFF OPEN for sibchopamp: every item that
failed is on the list in `signoff/pending`, and all four planted faults were caught. The run
used 164.3 CPU minutes (9808 s user, 48 s system) and took 47.6 minutes on 8 cores with four
runs at a time, within the project's budget of 200. The runs' own times, each the span of its
run folder's files, were: function 47.8 minutes for four corners (12.8 the longest single run),
cmrr 25.1 for ten samples, ripple 14.2 for thirty, settle 12.6 for three, model 8.7, noise 8.3,
powerup 7.7, gain 7.4, passband 6.9, restart 6.9, loops 4.5, 4.7 for the rest, and the three
faults of the channel 435 s of wall time (the model fault reruns the model bench at four
corners). The `.ci/run` of d670aa1 before it used 200.6 CPU minutes, over the budget; the
function deck now loosens to reltol 2e-3 after ready and the model bench's gain transient runs
at reltol 4e-3 (`doc/failures/cpu_budget.rst`). Between the two runs no figure moved by more
than 0.002 dB or 0.01 mV, other than model_gain (0.0018 to 0.0067 dB before). Earlier runs that
judged the drawn core were the `.ci/run` of 21c4c30 (176.9 CPU minutes, on a machine loaded by
other simulations) and of 598fe7d (143.3 CPU minutes, before the model, the logic and the
flow).

Commits named in this README and in `doc/`: the drawn core, the model, the logic and the flow
were first built in a history whose commits were not kept (d670aa1, 21c4c30, 598fe7d, fd868b8,
9cc209b, 0266fc7, 6fb7145, 5aa8b2a, 16b5378, 6fd3559 and 4e18e5b are of that history). Its
work was recovered as a tree of uncommitted changes and committed again as cb9c2ed, e586141 and
f325f94; the runs named by the older hashes were made on trees of that history, and the
`.ci/run` above, of 083e6e4, is of this one.

The drawn core (`signoff/chopota.toml`, extracted, all four corners):

| row | limit | figure | worst corner | status |
|---|---|---|---|---|
| DRC (kit deck), LVS, extraction | zero errors, match | zero errors, match, 1341.6 um² | | met |
| core_gm | at least 22 uS | 25.2 to 30.5 uS | fast_1p32V_70C | met |
| core_cg | at most 60 fF | 52.4 to 55.4 fF | slow_1p08V_0C | met |
| rule_lu_b, rule_lu_b_distance | 0, at most 20 um | 0, 7.15 um | | met |
| rule_wide_space | 0 | 0 | | met |
| rule_ports (ports without a pin label) | 0 | 0 | | met |

The channel (`signoff/sibchopamp.toml`):

| row | limit | figure | worst corner | view | status |
|---|---|---|---|---|---|
| gain_1k | 39.5 to 40.5 dB | 39.859 to 39.906 dB | slow_1p08V_70C | extracted core | met |
| low_corner | at most 10 Hz | 1.98 to 7.06 Hz | fast_1p32V_70C | extracted core | met |
| passband_5k (1 kHz less 5 kHz) | within 3 dB | 0.53 to 1.21 dB | slow_1p08V_0C | extracted core | met |
| noise (estimate) | at most 3 uVrms | 6.42 to 7.26 uVrms at three corners, no figure at fast_1p32V_70C | slow_1p08V_70C | extracted core | unmet after three attempts (`doc/noise_attempts.rst`) |
| ripple, 30 samples | at most 400 mVpp | 194.3 mVpp | typ_1p20V_27C sample 4 | extracted core | met |
| ready (function run) | at most 500 us | 345 us | every corner | extracted core | met |
| settled (function run, tone taken out) | at most 100 mV | 0.91 to 1.59 mV | fast_1p32V_70C | extracted core | met |
| active_power (function run) | at most 50 uW | 30.4 uW | typ_1p20V_27C | extracted core | met |
| powerdown_current | at most 200 nA | 33.7 nA | fast_1p32V_70C | extracted core | met |
| cmrr, 10 samples (stretch) | at least 60 dB | 94.2 to 112.4 dB | typ_1p20V_27C sample 6 | extracted core | met |
| function_typical | 39.5 to 40.5 dB | 39.904 dB | typ_1p20V_27C | extracted core | met |
| function_corners | 39.5 to 40.5 dB | 39.858 to 39.904 dB | slow_1p08V_70C | extracted core | met |
| main_loop_pm | at least 45 deg | 99.3 to 102.7 deg | slow_1p08V_0C | extracted core | met |
| fc_cmfb_pm | at least 45 deg | 137.2 to 165.1 deg | fast_1p32V_70C | extracted core | met |
| out_cmfb_pm | at least 45 deg | 103.6 to 107.4 deg | fast_1p32V_70C | extracted core | met |
| vcmb_pm (worse of reset and recording loads) | at least 45 deg | 67.9 to 70.9 deg | slow_1p08V_0C | extracted core | met |
| vpr_pm | at least 45 deg | 74.0 to 78.0 deg | fast_1p32V_70C | extracted core | met |
| bias_start | at most 100 us | 0.63 to 0.72 us | slow_1p08V_70C | schematic | met |
| clkgen dead time, input and output phases | at least 20 ns | 48.5 and 48.2 ns | fast_1p32V_70C | schematic | met |
| clkgen output edges after input edges | at least 50 ns | 102.6 ns | fast_1p32V_70C | schematic | met |
| clkgen skew of each phase and its complement | at most 2 ns | 0.4 ns | slow_1p08V_0C | schematic | met |
| restart_ready, restart_again | 350 to 351 us, 348 to 349 us | 350 us, 348 us | every corner | schematic | met |
| powerup_ready (enable high from power-up) | 18 edges | 18 | every corner | schematic | met |
| powerup_release | 0.5 to 0.95 V | 0.667 to 0.915 V | slow_1p08V_0C | schematic | met |
| tail_margin | at least 50 mV | 52.1 to 105.0 mV | slow_1p08V_0C | extracted core | met |
| settled_channel, 3 samples | at most 100 mV | 1.34 to 5.15 mV | typ_1p20V_27C sample 3 | extracted core | met |
| model_gain | at most 0.3 dB | 0.0006 to 0.0044 dB | slow_1p08V_0C | model against extracted core | met |
| logic_bench, logic_reset | 0 | 0, 0 | typical only | RTL, model and synthesised netlist | met |
| flow_routed, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, 9997.7 ns, 0.099 ns | slow and fast Liberty | routed sequencer | met |

The sign-off tool prints "met on the schematic" for every channel row, since blocks other than
the core have no layout. With the extracted core the low corner rose from 5.04 to 7.06 Hz at
fast_1p32V_70C, the worst ripple sample fell from 259.1 to 194.3 mVpp, the settled change rose
from 0.23 to 1.59 mV at worst and settled_channel from 1.98 to 5.15 mV, vcmb_pm fell from 73.9
to 67.9 deg and the tail margin from 55.8 to 52.1 mV; the gains moved by under 0.005 dB. The
noise bench loses its operating point at search levels at fast_1p32V_70C with the extracted core
(`doc/failures/noise_extracted_operating_point.rst`).

The function run wakes the whole macro from a supply ramp, with the electrode drifted by +50 mV
while asleep, and gives the gain, ready, the settled change and the active power. Ready rose on
the 18th rising chop edge after enable at every corner, and the gain is within 0.001 dB of the
shorter deck it replaced (39.903 and 39.860 dB at typ_1p20V_27C and slow_1p08V_70C then, 39.904
and 39.861 dB now). Active power rose by 0.42 uW and power-down current by 2.6 nA with the
supply detector. The settled change
takes the 1 kHz tone, fitted to the chop-period averages from ready to 2 ms after enable, out
of the record before the two period averages are compared; with the tone left in, the
schematic's records in the `.ci/run` of commit aedc232 read 3.3 to 3.9 mV.

The noise row is an estimate, since ngspice has no periodic noise analysis: .noise with the
choppers held in each phase, folded around 50 kHz and its odd harmonics, with the feedback
network, the leakage shot noise and the switched input capacitance added, the electrode
excluded. At typ_1p20V_27C, extracted core, it is 6.80 uVrms: the first stage 5.34 (the pair
4.53, the sinks 1.87, the sources 1.71), the switched input capacitance 4.18 (Cg 47.2 fF), the
pseudo-resistors and the leakage a few tenths. A fit of the three attempts puts a floor of 3.2
uVrms under any pair area and Cin at the present first-stage current, and the row stays printed as unmet. The locked row
carries the three attempts under `out_of_reach`, and signoff reads each of those entries as the
name of a file of records: this run reported "there is no file attempt 1, ..." under the noise
row, which is open in `signoff/pending` either way.

Above about 80 dB a cmrr sample's figure is at the transient's numerical resolution: between
reltol 1e-3 and 2e-3 (trtol 5) sample 4 read 100.3 and 83.3 dB, while the worst, sample 2, read
77.1 and 77.9 dB (runs of 2026-12-24).

### Input impedance and the electrode

Gain is defined at the channel's pins, from inp and inn to outp and outn, as the benches
measure it. Each input sees Cin, 100 units of cap_cmim or about 300 pF, into a summing node
that the loop holds still, so the input impedance at 1 kHz is about 530 kOhm from each input
to the reference and 1.06 MOhm between inp and inn. An electrode of resistance R in series
with Ce divides the source against Cin by 1/|1 + Cin/Ce + j 2 pi f Cin R|. The table is
computed from that expression with Cin = 300 pF, R = 10 kOhm and the pin gain of the gain
bench at typ_1p20V_27C in the run above (39.904 dB); it is not a simulation with each
electrode.

| electrode (10 kOhm in series with) | divider at 1 kHz (dB) | gain from the source (dB) |
|---|---|---|
| 8.2 nF (the specified electrode) | -0.31 | 39.59 |
| 1 nF | -2.28 | 37.62 |
| 300 pF | -6.03 | 33.88 |
| 100 pF | -12.05 | 27.85 |

At slow_1p08V_70C the pin gain is 39.863 dB, so the specified electrode leaves 39.55 dB from
the source, close to the row's lower limit. A user who reads the gain from the electrode must
count this divider, and a small electrode loses far more.

### Where the design departs from the specification's architecture

- The choppers are NMOS switches with half-size dummies, not transmission gates. At the
  summing-node level (0.43 to 0.68 V over the corners) a 0.4u/0.13u PMOS is 28 MOhm at
  slow_1p08V_0C against 20.8 kOhm for a 0.6u/0.13u NMOS, so the PMOS half adds almost no
  conductance. It did add to Cg and put about 0.3 pA of well leakage into each summing node at
  slow_1p08V_70C, where the node has no DC path but a pseudo-resistor
  (`doc/failures/summing_node_operating_point.rst`).
- Reset ties each plate of Cf to vcmb through its own switch, instead of a switch that shorts
  Cf. A switch across Cf alone closes the main loop near unity feedback with Cin on the
  output. The first reset, a switch across Cf and one from each summing node to vcm, held each
  summing node on a divider and captured the input pair's offset at release: a settled change
  of 100.3 mV in one of ten mismatch samples, against 0.42 to 3.50 mV with the present reset
  (`doc/startup_mismatch.rst`, `doc/failures/reset_captured_offset.rst`).
- The sequencer has its own power domain with a supply detector, which the specification does
  not ask for. Without the header its kit cells leaked about 190 nA at fast_1p32V_70C against
  the 200 nA power-down limit (`doc/failures/powerdown_sequencer.rst`), and without the
  detector the sequencer left reset at 0.27 to 0.41 V when enable was high from power-up
  (`doc/failures/powerup_enable_high.rst`).
- A 0.4u/0.2u PMOS with its gate on vss sits on each summing node and draws gate current out
  against the input pair's gate current in. At fast_1p32V_70C about 6.5 pA flows into each node
  and the device draws about 4 pA of it back, leaving 2.5 pA net (noise bench of the run above:
  10.5 pA counted without sign, 2.5 pA net), which the pseudo-resistor carries with the summing
  node 21.5 mV above its output.

### Runs outside CI

- `make crossings`: each block's shortest bench at four corners that cross the locked ones
  (`doc/crossings.rst`). Every figure met in the first run (2026-12-24). In the second run
  (2026-12-25, schematic), after the bias block's loop ports and the supply detector, three
  cases missed: loops found no operating point at ff_wcs_1p32V_70C, the detector releases at
  0.977 V at ss_bcs_1p08V_0C, and at ff_wcs_1p32V_70C it lets the cut rail rise to 0.31 V while
  the supply is under 0.35 V, where ngspice stops. With the extracted core and the loops bench's
  shunt, loops solved at ff_wcs_1p32V_70C (one `signoff sim`); the two powerup cases stay listed
  in `signoff/pending`. The crossings, settle-mismatch and ripple-corners configurations now
  simulate the extracted core too; only that loops case was run again.
- `make model-frequency`, `make model-distortion`, `make settled-offset`: the real-number
  model's records from the model bench's parameters at a corner (`doc/model.rst`). The model's
  gain is 39.91 dB at 1 kHz with its low corner at about 3.7 Hz and its upper corner at about
  10.6 kHz, and its THD reaches 9.8% at the full output swing (11.4 mV peak in), both at
  typ_1p20V_27C. The settled output offset seconds after ready is 33 mV at typ_1p20V_27C and
  54 mV at slow_1p08V_0C without mismatch; in 10 mismatch samples at typ_1p20V_27C one sample
  (3) carries an imbalance of 7.9 pA, over the pseudo-resistors' range of 3.8 pA, so its output
  reaches a rail within seconds, and one (4) stopped in the solver. Both are listed in
  `signoff/pending` (imbalance_drift, settled_offset).
- `make settle-mismatch`: the channel settling bench in 10 mismatch samples at typ_1p20V_27C,
  0.026 to 2.06 mV in nine samples; sample 10 stopped in the bench's supply ramp
  (`doc/settle_channel.rst`).
- `make ripple-corners`: the ripple bench's 30 samples at each locked corner. Sample 2 is the
  worst everywhere, 315.9 mVpp at fast_1p32V_70C; four samples at the two slow corners stopped
  in the solver (`doc/ripple_corners.rst`).

### Where the simulations differ from the plan

The plan is *sibchopamp architecture*; the figures below are from the runs named above.

- The summing nodes sit 14 to 29 mV above their outputs at the closed-loop operating point with
  the extracted core (21 to 31 mV on the schematic), not the few mV that the plan expects across
  the pseudo-resistors (section Blocks); the tail keeps 52.1 mV or more of margin at that level,
  so the row holds.
- vcm is 0.411 V at slow_1p08V_0C and 0.656 V at fast_1p32V_70C, against about 0.38 V and
  about 0.8 V in the plan (section Common mode and headroom).
- The function deck runs with its tolerances loosened after ready (reltol 2e-3 from 380 us),
  where the plan expected that to stop a deck of the whole macro (section Verification).
- The whole sign-off run with the extracted core, the model, the logic, the flow and four faults
  used 164.3 CPU minutes in the `.ci/run` of 083e6e4, against the plan's estimate of about 170
  (section Verification); the run of d670aa1 before it, with tighter tolerances in the function
  deck and the model bench, used 200.6 (`doc/failures/cpu_budget.rst`). The function deck took
  47.8 CPU minutes for four corners against about 58, and the cmrr bench 25.1 against 24. The
  machine's speed drifts with its host's load by about 20% (`doc/failures/solver_stops.rst`).
- The model bench costs 2.0 to 2.3 minutes a corner (span of its run folder) against the plan's
  2, most of it the transistors' gain transient (89 to 101 CPU seconds), and its fault reruns it
  at every corner. The logic and flow benches took under 2 CPU minutes together against the
  plan's 6.
- The plan leaves the settled offset from the chopper's imbalance to the model (section The
  summing node); the drawn core shows a chopped imbalance of 1.3 to 2.1 pA at the summing
  nodes without mismatch, and up to 7.9 pA in mismatch, near or over the pseudo-resistors'
  range (`doc/model.rst`).
- The extracted core carries more wiring than the estimates that the schematic carried (section
  Verification): 6.4 and 5.8 fF on gp and gn against 5 fF each, 14.2 and 13.6 fF on fp and fn
  against 5 fF, 9.2 and 10.7 fF on fop and fon against 7 fF (`doc/layout.rst`).
- The noise estimate's floor (3.2 uVrms at the present currents, from the fit of the three
  attempts) is set by the first stage's thermal noise and its sinks and sources as much as by
  Cin; the plan gives Cin above 1 nF a side as the condition (section The summing node).
- The plan's reset (a switch across each Cf and one from each summing node to vcm) captured the
  input pair's offset at release (section Modes and sequence). Each plate of Cf now goes to
  vcmb through its own switch.
- The plan's reset hold compared the sequencer's cut rail with vdd, which let the sequencer go
  at 0.27 to 0.41 V with enable high from power-up (section Modes and sequence). An absolute
  supply detector now holds the cut rail at vss until the supply is up, and the macro and
  domain decks carry a comb of breakpoints where it turns the header on, since ngspice found
  no solution for the kit flip-flops waking there from a long step
  (`doc/failures/powerup_enable_high.rst`).

## Use

From the project root, with the tools below installed:

    python3 -m pip install -r requirements.txt
    make function     # builds the sequencer netlist and the core's GDS, then the main bench at typical
    make test         # the project's tests

`make function` runs `signoff sim signoff/sibchopamp.toml function --corner typ_1p20V_27C`,
the whole macro from a supply ramp to 2 ms after enable with a 1 kHz tone (gain, ready, the
settled change and active power), and writes its run under `build/signoff/function`.
`make layout` writes the drawn core to `build/gds/chopota.gds`, and `make picture` the picture
in `doc/`. `make logic` runs the sequencer's bench and reset test in Icarus, `make flow` the
sequencer through the kit's OpenROAD flow, and `python3 doc/plots.py --label RUN` the
datasheet's plots from a sign-off run. The sign-off tool `signoff` is needed and is not part of this project. It runs every
bench at every corner of each configuration (`signoff run signoff/chopota.toml` for the drawn
core, `signoff run signoff/sibchopamp.toml` for the channel), and only its last line SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in
`signoff/pending`. The build also needs ngspice, KLayout, Yosys, OpenROAD, Icarus Verilog and the
IHP SG13G2 PDK under `$PDK_ROOT`; `.ci/run` installs the rest and runs the whole check.
