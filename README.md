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

All figures come from the schematic (no layout is drawn yet), from one `.ci/run` on a fresh
clone of commit aedc232 on 2026-12-25 with an empty HOME, that is `signoff run
signoff/sibchopamp.toml` with the limits locked for sibchopamp. Its last line was SIGNOFF OPEN:
every item that failed is on the list in `signoff/pending`. The run used 151.5 CPU minutes
(9065 s user, 25 s system) and took 20.1 minutes on 8 cores, the planted fault included,
against a budget of 160 before the core is drawn. The longest single run was the function
deck at slow_1p08V_0C, 14.9 minutes. The runs' own times (from each run folder's files) were:
function 57.1 minutes for four corners, cmrr 22.3 for ten samples, ripple 13.5 for thirty,
settle 10.5 for three, noise 9.3, powerup 8.7, gain 7.0, restart 6.9, passband 6.8, loops 4.1,
and 3.8 for bias_start, clkgen, low_corner and powerdown together; the planted fault's four
clkgen runs took 18 s. An earlier `.ci/run` of the same day, on commit 1444eca before the
supply detector and the breakpoint combs, used 130.2 CPU minutes with the function deck at
48.2 and the powerup deck at 2.1; the detector's decks run longer, and the other benches took
1 to 9% longer in the later run, which is within this machine's drift.

| row | limit | figure | worst corner | status |
|---|---|---|---|---|
| gain_1k | 39.5 to 40.5 dB | 39.863 to 39.904 dB | slow_1p08V_70C | met |
| low_corner | at most 10 Hz | 0.93 to 5.04 Hz | fast_1p32V_70C | met |
| passband_5k (1 kHz less 5 kHz) | within 3 dB | 0.54 to 1.22 dB | slow_1p08V_0C | met |
| noise (estimate) | at most 3 uVrms | 6.38 to 7.45 uVrms | fast_1p32V_70C | unmet after three attempts (`doc/noise_attempts.rst`) |
| ripple, 30 samples | at most 400 mVpp | 259.1 mVpp | typ_1p20V_27C sample 2 | met |
| ready (function run) | at most 500 us | 345 us | every corner | met |
| settled (function run, tone taken out) | at most 100 mV | 0.042 to 0.231 mV | fast_1p32V_70C | met |
| active_power (function run) | at most 50 uW | 31.9 uW | typ_1p20V_27C | met |
| powerdown_current | at most 200 nA | 33.8 nA | fast_1p32V_70C | met |
| cmrr, 10 samples (stretch) | at least 60 dB | 77.9 to 108.2 dB | typ_1p20V_27C sample 2 | met |
| function_typical | 39.5 to 40.5 dB | 39.904 dB | typ_1p20V_27C | met |
| function_corners | 39.5 to 40.5 dB | 39.861 to 39.904 dB | slow_1p08V_70C | met |
| main_loop_pm | at least 45 deg | 99.4 to 102.6 deg | slow_1p08V_0C | met |
| fc_cmfb_pm | at least 45 deg | 131.9 to 148.3 deg | fast_1p32V_70C | met |
| out_cmfb_pm | at least 45 deg | 104.7 to 109.9 deg | fast_1p32V_70C | met |
| vcmb_pm (worse of reset and recording loads) | at least 45 deg | 73.9 to 77.6 deg | slow_1p08V_70C | met |
| vpr_pm | at least 45 deg | 74.0 to 78.0 deg | fast_1p32V_70C | met |
| bias_start | at most 100 us | 0.63 to 0.72 us | slow_1p08V_70C | met |
| clkgen dead time, input and output phases | at least 20 ns | 48.5 and 48.2 ns | fast_1p32V_70C | met |
| clkgen output edges after input edges | at least 50 ns | 102.6 ns | fast_1p32V_70C | met |
| clkgen skew of each phase and its complement | at most 2 ns | 0.4 ns | slow_1p08V_0C | met |
| restart_ready, restart_again | 350 to 351 us, 348 to 349 us | 350 us, 348 us | every corner | met |
| powerup_ready (enable high from power-up) | 18 edges | 18 | every corner | met |
| powerup_release | 0.5 to 0.95 V | 0.667 to 0.915 V | slow_1p08V_0C | met |
| tail_margin | at least 50 mV | 55.8 to 104.9 mV | slow_1p08V_0C | met |
| settled_channel, 3 samples | at most 100 mV | 0.071 to 1.98 mV | typ_1p20V_27C sample 3 | met |
| model_gain | at most 0.3 dB | not built | | open |
| logic_bench, logic_reset | 0 | not built | | open |
| flow_routed, flow_setup, flow_hold | 0, 0 ns, 0 ns | not built | | open |

The function run wakes the whole macro from a supply ramp, with the electrode drifted by +50 mV
while asleep, and gives the gain, ready, the settled change and the active power. Ready rose on
the 18th rising chop edge after enable at every corner, and the gain is within 0.001 dB of the
shorter deck it replaced (39.903 and 39.860 dB at typ_1p20V_27C and slow_1p08V_70C then, 39.904
and 39.861 dB now). Active power rose by 0.42 uW and power-down current by 2.6 nA with the
supply detector. The settled change
takes the 1 kHz tone, fitted to the chop-period averages from ready to 2 ms after enable, out
of the record before the two period averages are compared; with the tone left in the same
record reads 3.3 to 3.9 mV.

The noise row is an estimate, since ngspice has no periodic noise analysis: .noise with the
choppers held in each phase, folded around 50 kHz and its odd harmonics, with the feedback
network, the leakage shot noise and the switched input capacitance added, the electrode
excluded. At typ_1p20V_27C it is 6.77 uVrms: the first stage 5.34 (the pair 4.52, the sinks
1.88, the sources 1.72), the switched input capacitance 4.13, the pseudo-resistors and the
leakage a few tenths. A fit of the three attempts puts a floor of 3.2 uVrms under any pair area
and Cin at the present first-stage current, and the row stays printed as unmet. The locked row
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
  (2026-12-25), after the bias block's loop ports and the supply detector, three cases miss and
  are listed in `signoff/pending`: loops finds no operating point at ff_wcs_1p32V_70C, the
  detector releases at 0.977 V at ss_bcs_1p08V_0C, and at ff_wcs_1p32V_70C it lets the cut rail
  rise to 0.31 V while the supply is under 0.35 V, where ngspice stops.
- `make settle-mismatch`: the channel settling bench in 10 mismatch samples at typ_1p20V_27C,
  0.026 to 2.06 mV in nine samples; sample 10 stopped in the bench's supply ramp
  (`doc/settle_channel.rst`).
- `make ripple-corners`: the ripple bench's 30 samples at each locked corner. Sample 2 is the
  worst everywhere, 315.9 mVpp at fast_1p32V_70C; four samples at the two slow corners stopped
  in the solver (`doc/ripple_corners.rst`).

### Where the simulations differ from the plan

The plan is *sibchopamp architecture*; the figures below are from the runs named above.

- The summing nodes sit 21 to 31 mV above their outputs at the closed-loop operating point, not
  the few mV that the plan expects across the pseudo-resistors (section Blocks); the tail keeps
  55.8 mV or more of margin at that level, so the row holds.
- vcm is 0.411 V at slow_1p08V_0C and 0.656 V at fast_1p32V_70C, against about 0.38 V and
  about 0.8 V in the plan (section Common mode and headroom).
- The function deck runs with its tolerances loosened after ready (reltol 1e-3 from 380 us),
  where the plan expected that to stop a deck of the whole macro (section Verification).
- The sign-off run used 151.5 CPU minutes, against the plan's estimate of about 140 before the
  core is drawn (section Verification), with the powerup deck (8.7 minutes) that the plan does
  not count. The function deck took 13.7 to 14.9 minutes a corner against about 14.5 (11.0 to
  12.8 before the supply detector), the new settle row 3.4 to 3.6 minutes a sample, and the
  loops bench about 1 minute a corner with the two bias loops. That leaves about 50 CPU minutes
  under 200 for the extracted core, the model, the logic, the flow and three more faults, where
  the plan expects about 30 to be needed. The machine's speed drifts with its host's load by
  about 20% (`doc/failures/solver_stops.rst`).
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
    make function     # builds the sequencer netlist, then the main bench at typical
    make test         # the project's tests

`make function` runs `signoff sim signoff/sibchopamp.toml function --corner typ_1p20V_27C`,
the whole macro from a supply ramp to 2 ms after enable with a 1 kHz tone (gain, ready, the
settled change and active power), and writes its run under
`build/signoff/function`. The sign-off tool `signoff` is needed and is not part of this
project. It runs every bench at every corner (`signoff run signoff/sibchopamp.toml`), and only
its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the
list in `signoff/pending`. The build also needs ngspice, Yosys, OpenROAD and the IHP SG13G2
PDK under `$PDK_ROOT`; `.ci/run` installs the rest and runs the whole check.
