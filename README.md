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
            ├── Cf ∥ pseudores ∥ reset switch (each side) ────┘
            └── reset switch to vcmb (each summing node)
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

- Cin is 100 identical 11.5 um by 11.5 um cap_cmim units (20 pF) and Cf is one unit, so the gain
  rests on a ratio of equal units.
- The first stage is a PMOS-input folded cascode (input pair 10u/0.5u) with transmission-gate
  choppers at its input and output. The capacitance switched at each input gate is about 43 fF.
- The second stage is two Miller-compensated NMOS common-source halves with 5.4 pF of cap_cmim.
  Each stage has its own continuous-time CMFB; the first stage output is held at the gate voltage
  of a replica of the second-stage device.
- Stacked PMOS pseudo-resistors with their n-wells on vdd set the low corner.
- Reset shorts Cf and ties both summing nodes to vcmb, a buffered copy of vcm, so the loop is
  open in reset and the CMFB reference is not loaded.
- vcm follows the input pair's headroom over the corners (schematic, bias bench of the run below):

| corner | vcm (V) |
|---|---|
| typ_1p20V_27C | 0.568 |
| slow_1p08V_0C | 0.431 |
| slow_1p08V_70C | 0.399 |
| fast_1p32V_70C | 0.685 |

Block notes are in `doc/`; the design review table is `doc/design_review.rst`.

## Results

All figures come from the schematic (no layout is drawn yet), from `signoff run
signoff/sibchopamp.toml` and `signoff sim` runs of 2026-12-23; the worst corner is given.
Rows marked open stand in `signoff/pending` with their reasons.

| row | limit | figure | corner | status |
|---|---|---|---|---|
| gain_1k | 39.5 to 40.5 dB | 39.82 dB | slow_1p08V_70C | met where it ran; listed, since the solver stopped at slow_1p08V_70C in a later run |
| passband_5k (droop) | within 3 dB | 0.62 dB | slow_1p08V_0C | met where it ran; listed, since the solver stopped at both slow corners in a later run |
| low_corner | at most 10 Hz | 42 Hz; no operating point at fast_1p32V_70C | slow_1p08V_70C | open |
| noise (estimate) | at most 3 uVrms | 73.5 uVrms | fast_1p32V_70C | open, attempt 1 of 3 |
| ripple, 30 samples | at most 400 mVpp | 533 mVpp | typ_1p20V_27C | open |
| ready | at most 500 us | not measured in a sign-off run (the solver stops at slow_1p08V_0C and slow_1p08V_70C); a plain ngspice run with an ideal stand-in for the clock generator gave 350 us | typ_1p20V_27C | open |
| settled | at most 100 mV | not measured in a sign-off run; 0.03 mV in the same plain ngspice stand-in run | typ_1p20V_27C | open |
| active_power | at most 50 uW | 31.6 uW | typ_1p20V_27C | met |
| powerdown_current | at most 200 nA | 220 nA | fast_1p32V_70C | open |
| cmrr, 10 samples (stretch) | at least 60 dB | 83.9 dB worst of the samples read | typ_1p20V_27C | stretch, gates nothing |
| function_typical | 39.5 to 40.5 dB | not measured to the end yet: the run took over 30 minutes on a loaded machine | typ_1p20V_27C | open |
| function_corners | 39.5 to 40.5 dB | not measured: the solver stops at slow_1p08V_0C and slow_1p08V_70C | | open |
| main_loop_pm | at least 45 deg | 90.9 deg | typ_1p20V_27C | open at slow_1p08V_0C (no operating point) |
| fc_cmfb_pm | at least 45 deg | 133 deg | typ_1p20V_27C | open at slow_1p08V_0C (no operating point) |
| out_cmfb_pm | at least 45 deg | 119 deg | typ_1p20V_27C | open at slow_1p08V_0C (no operating point) |
| bias_start | at most 100 us | 0.72 us | slow_1p08V_70C | met |
| model_gain | at most 0.3 dB | not built | | open |
| logic_bench, logic_reset | 0 | not built | | open |
| flow_routed, flow_setup, flow_hold | 0, 0 ns, 0 ns | not built | | open |


## Use

Two commands, from the project root once `make all` has built the sequencer netlist:

    signoff sim signoff/sibchopamp.toml function --corner typ_1p20V_27C    # main bench at typical
    make test                                                             # the project's tests

The sign-off tool `signoff` is needed and is not part of this project. It runs every bench at
every corner (`signoff run signoff/sibchopamp.toml`), and only its last line SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`.
The build also needs ngspice, Yosys, OpenROAD and the IHP SG13G2 PDK under `$PDK_ROOT`;
`.ci/run` installs the Python packages in `requirements.txt`.
