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
  bias_en, rst and ready, so the channel asleep draws tens of nA.

### Operating point per corner

Schematic, from the `.ci/run` of 2026-12-24 named under Results: vcm and vcmb from the
bias_start bench, the rest from the noise bench at the channel's own closed-loop operating
point.

| corner | vcm (V) | vcmb (V) | outputs (V) | summing nodes (V) | summing nodes above outputs (mV) | tail margin (mV) |
|---|---|---|---|---|---|---|
| typ_1p20V_27C | 0.544 | 0.544 | 0.543 | 0.571 | 28.3 | 69.4 |
| slow_1p08V_0C | 0.411 | 0.412 | 0.407 | 0.435 | 28.4 | 54.1 |
| slow_1p08V_70C | 0.372 | 0.373 | 0.373 | 0.403 | 30.3 | 74.8 |
| fast_1p32V_70C | 0.656 | 0.655 | 0.658 | 0.680 | 21.5 | 106.4 |

The tail margin is the input pair's tail drain-source voltage less the model's saturation
voltage, at that operating point. The net leakage into each summing node is 0.9 to 2.5 pA; the
currents that meet there, counted without sign for their shot noise, add up to 1.0 to 10.5 pA
(the most at fast_1p32V_70C, where the compensating device draws out most of the pair's gate
current). The summing-node level is solved to a few mV (the noise bench's search resolves the
drive current to about 1 pA).

Block notes are in `doc/`, the failures met on the way and their fixes in `doc/failures/`, and
the design review table in `doc/design_review.rst`.

## Results

All figures come from the schematic (no layout is drawn yet), from one `.ci/run` on a fresh
clone of commit 45ef202 on 2026-12-24, that is `signoff run signoff/sibchopamp.toml` with the
limits locked for sibchopamp. Its last line was SIGNOFF OPEN: every item that failed is on the
list in `signoff/pending`. The run used 196.4 CPU minutes (11757 s user, 30 s system) and took
26.2 minutes on 8 cores, the planted fault included; the budget is 200 CPU minutes. The same
work, in a `.ci/run` of commit 99c7590 half an hour earlier (it differs only in a test of the
loops bench and in documents), used 220.4 CPU minutes (13222 s user, 36 s system, 29.5 minutes
elapsed), and a third on commit 63620dd (documents only after 45ef202) gave the same figures
in 208.2 CPU minutes (12459 s user, 32 s system, 27.5 minutes elapsed), and a fourth on commit
6664b9e (a simpler loops-copy test since then) in 199.1 (11915 s user, 30 s system, 26.5 minutes
elapsed), again with the same figures. Two runs of the circuit before the last bench changes
used 197.9 and 203.2. This machine's speed drifts with its host's load by about 20%
(`doc/failures/solver_stops.rst`), so the budget is met in some runs and missed in others: it
is not held with margin.

| row | limit | figure | worst corner | status |
|---|---|---|---|---|
| gain_1k | 39.5 to 40.5 dB | 39.863 to 39.904 dB | slow_1p08V_70C | met |
| low_corner | at most 10 Hz | 0.93 to 5.04 Hz | fast_1p32V_70C | met |
| passband_5k (1 kHz less 5 kHz) | within 3 dB | 0.54 to 1.22 dB | slow_1p08V_0C | met |
| noise (estimate) | at most 3 uVrms | 6.38 to 7.45 uVrms | fast_1p32V_70C | unmet after three attempts (`doc/noise_attempts.rst`) |
| ripple, 30 samples | at most 400 mVpp | 259.1 mVpp | typ_1p20V_27C sample 2 | met |
| ready | at most 500 us | 345 us | every corner | met |
| settled | at most 100 mV | 0.0024 to 0.0062 mV | fast_1p32V_70C | met |
| active_power | at most 50 uW | 31.4 uW | typ_1p20V_27C | met |
| powerdown_current | at most 200 nA | 31.3 nA | fast_1p32V_70C | met |
| cmrr, 10 samples (stretch) | at least 60 dB | 77.9 to 108.2 dB | typ_1p20V_27C sample 2 | met; above about 80 dB a sample's figure is at the transient's numerical resolution: between reltol 1e-3 and 2e-3 (trtol 5) sample 4 read 100.3 and 83.3 dB, while the worst, sample 2, read 77.1 and 77.9 dB |
| function_typical | 39.5 to 40.5 dB | 39.903 dB | typ_1p20V_27C | met |
| function_corners | 39.5 to 40.5 dB | 39.860 to 39.903 dB | slow_1p08V_70C | met |
| main_loop_pm | at least 45 deg | 99.4 to 102.6 deg | slow_1p08V_0C | met |
| fc_cmfb_pm | at least 45 deg | 131.9 to 148.4 deg | fast_1p32V_70C | met |
| out_cmfb_pm | at least 45 deg | 104.8 to 109.8 deg | fast_1p32V_70C | met |
| bias_start | at most 100 us | 0.63 to 0.72 us | slow_1p08V_70C | met |
| clkgen dead time, input and output phases | at least 20 ns | 48.5 and 48.2 ns | fast_1p32V_70C | met |
| clkgen output edges after input edges | at least 50 ns | 102.6 ns | fast_1p32V_70C | met |
| clkgen skew of each phase and its complement | at most 2 ns | 0.4 ns | slow_1p08V_0C | met |
| restart_ready, restart_again | 350 to 351 us, 348 to 349 us | 350 us, 348 us | typ_1p20V_27C | met |
| tail_margin | at least 50 mV | 54.1 to 106.4 mV | slow_1p08V_0C | met |
| model_gain | at most 0.3 dB | not built | | open |
| logic_bench, logic_reset | 0 | not built | | open |
| flow_routed, flow_setup, flow_hold | 0, 0 ns, 0 ns | not built | | open |

The noise row is an estimate, since ngspice has no periodic noise analysis: .noise with the
choppers held in each phase, folded around 50 kHz and its odd harmonics, with the feedback
network, the leakage shot noise and the switched input capacitance added, the electrode
excluded. At typ_1p20V_27C it is 6.77 uVrms: the first stage 5.34 (the pair 4.52, the sinks
1.88, the sources 1.72), the switched input capacitance 4.13, the pseudo-resistors 0.40 and the
leakage 0.22. A fit of the three attempts puts a floor of 3.2 uVrms under any pair area and Cin
at the present first-stage current; the row stays printed as unmet.

The earlier `.ci/run` of the same day, on commit 956e701 with the first reset, gave cmrr of
38.8 to 104.5 dB (3 of 10 samples under 60 dB, the worst with the largest output offsets) and
used 178.6 CPU minutes; the change of reset (`doc/failures/reset_captured_offset.rst`) is what
lies between the two runs, with the bench settings that it needed.

### Gain at the pins and from the source

Gain is defined at the channel's pins, from inp and inn to outp and outn, as the benches
measure it. The electrode model (10 kOhm and 8.2 nF in series on each side) divides the source
against Cin. From the gain transients of the run above (the fitted 1 kHz amplitudes of the
pins and the output against the 50 uV amplitude of the source):

| corner | at the pins (dB) | from the source (dB) |
|---|---|---|
| typ_1p20V_27C | 39.90 | 39.58 |
| slow_1p08V_0C | 39.88 | 39.52 |
| slow_1p08V_70C | 39.86 | 39.51 |
| fast_1p32V_70C | 39.88 | 39.59 |

From the source the gain is 0.29 to 0.36 dB lower; at slow_1p08V_70C it sits at 39.51 dB, on
the edge of the row's lower limit. A user who reads the gain from the electrode must count this
divider.

### Runs outside CI

- `make crossings`: each block's shortest bench at four corners that cross the locked ones;
  every figure met (`doc/crossings.rst`).
- `make startup-mismatch`: the startup bench in 10 mismatch samples at typ_1p20V_27C. Ready
  rose at 345 us in every sample; the settled change was 0.42 to 3.50 mV with the reset as
  built, and 1.3 to 100.3 mV with the first reset, which captured the input pair's offset
  (`doc/startup_mismatch.rst`).

### Where the simulations differ from the plan

The plan is *sibchopamp architecture*; the figures below are from the runs named above.

- The summing nodes sit 21 to 31 mV above their outputs at the closed-loop operating point, not
  the few mV that the plan expects across the pseudo-resistors (section Blocks); the tail keeps
  54 mV or more of margin at that level, so the row holds.
- vcm is 0.411 V at slow_1p08V_0C and 0.656 V at fast_1p32V_70C, against about 0.38 V and
  about 0.8 V in the plan (section Common mode and headroom).
- The startup deck does run with its tolerances loosened (reltol 1e-3 after 400 us, once the
  sequencer's clock gate has stopped), where the plan expected that to stop it (section
  Verification).
- The whole sign-off run took 196.4, 199.1, 208.2 and 220.4 CPU minutes in four runs of the
  same work with one planted fault (197.9 and 203.2 before the gain, passband and cmrr decks moved to looser
  tolerances), against the plan's estimate of about 240 CPU minutes at four faults (section
  Verification). It does not hold the budget of 200 with margin, and three more faults are
  still to come. Device evaluation takes most of the time: 4.1 ms an iteration for the 696 MOS
  devices of a whole-macro deck, 354 of them in the sequencer's kit cells, against 1.28 ms for
  the 278 of a channel deck. The looser settings tried beyond those adopted either stopped a
  deck with "timestep too small" at some corner or sample, saved little, or have not been run at
  every corner (`doc/failures/solver_stops.rst`).
- The noise estimate's floor (3.2 uVrms at the present currents, from the fit of the three
  attempts) is set by the first stage's thermal noise and its sinks and sources as much as by
  Cin; the plan gives Cin above 1 nF a side as the condition (section The summing node).
- The plan's reset (a switch across each Cf and one from each summing node to vcm) put each
  summing node on a divider between its output and vcmb, which captured the input pair's offset
  at release (section Modes and sequence; `doc/failures/reset_captured_offset.rst`). Each plate
  of Cf now goes to vcmb through its own switch.

## Use

From the project root, with the tools below installed:

    python3 -m pip install -r requirements.txt
    make function     # builds the sequencer netlist, then the main bench at typical
    make test         # the project's tests

`make function` runs `signoff sim signoff/sibchopamp.toml function --corner typ_1p20V_27C`,
the whole macro from enable with a 1 kHz tone after ready, and writes its run under
`build/signoff/function`. The sign-off tool `signoff` is needed and is not part of this
project. It runs every bench at every corner (`signoff run signoff/sibchopamp.toml`), and only
its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the
list in `signoff/pending`. The build also needs ngspice, Yosys, OpenROAD and the IHP SG13G2
PDK under `$PDK_ROOT`; `.ci/run` installs the rest and runs the whole check.
