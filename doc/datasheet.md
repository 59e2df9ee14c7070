# sibchopamp datasheet

sibchopamp is one recording channel for an in-vitro microelectrode-array chip, a hard macro on
IHP SG13G2 built from sg13_lv devices. It amplifies the electrode signal by 40 dB over 10 Hz to
5 kHz with a chopper-stabilised, capacitive-feedback amplifier. Input capacitors block the
electrode's DC, and the channel sleeps between recording bursts. A sequencer clocked by the
chopper clock wakes it in a counted number of cycles and raises `ready`.

## Block diagram

```
 inp ──Cin──┬──────────┐                       ┌──────────────┬── outp
            │ CHin  ┌──┴───────┐ CHout ┌───────┴──┐           │
            ├──▶──▶ │ chopota  │ ─▶──▶ │ ota_out  │ (Miller)  │
 inn ──Cin──┤       │ + cmfb_fc│       │+cmfb_out │           ├── outn
            │       └──────────┘       └──────────┘           │
            ├── Cf ∥ pseudores (each side) ───────────────────┘
            └── reset: a switch from each plate of Cf to vcmb
 Cin: 100 units of cap_cmim, 300 pF a side; Cf: one unit (3.0 pF)
 bias: beta multiplier on rppd, start-up, vcm and its buffer vcmb, power-down switches
 clkgen: chop gated by enable, non-overlapping phases for CHin and later ones for CHout
 sequencer (SystemVerilog, kit cells, own power domain): enable, chop → bias_en, rst, ready
```

The first stage `chopota` (both choppers and the folded cascode) is drawn and extracted; the
other blocks are schematics.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | electrode and reference, through Cin only; about 530 kOhm to the reference at 1 kHz |
| outp, outn | analog out | differential around vcm into 2 pF; pulled to vss in power-down |
| chop | digital in | 50 kHz, 50% duty; may keep running in power-down |
| enable | digital in | asynchronous, low is power-down |
| ready | digital out | high once the output is valid |

## Operating conditions

| parameter | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| process corners simulated | typical at 1.2 V and 27 C; slow at 1.08 V and 0 C and 70 C; fast at 1.32 V and 70 C |
| electrode | 10 kOhm in series with 8.2 nF (22 kOhm at 1 kHz), up to ±50 mV of drift |
| load | 2 pF differential |
| chopper clock | 50 kHz, 50% duty, on the chop pin |

## Performance

The figures come from one `.ci/run` on a fresh clone of commit 083e6e4 on 2026-12-25. "Extracted core" is the channel
with the drawn core's extracted netlist and its other blocks from their schematics; the sign-off
tool prints these rows as met on the schematic, since the other blocks have no layout. Every
limit is the specification's or a row of the project's own, unchanged.

| row | limit | worst figure | at | view | status |
|---|---|---|---|---|---|
| gain at 1 kHz (gain_1k) | 39.5 to 40.5 dB | 39.859 dB | slow_1p08V_70C | extracted core | met |
| low -3 dB point (low_corner) | at most 10 Hz | 7.06 Hz | fast_1p32V_70C | extracted core | met |
| gain at 1 kHz less 5 kHz (passband_5k) | within 3 dB | 1.21 dB | slow_1p08V_0C | extracted core | met |
| input-referred noise, 10 Hz to 5 kHz (estimate) | at most 3 uVrms | 7.26 uVrms; no figure at fast_1p32V_70C | slow_1p08V_70C | extracted core | unmet |
| output ripple, 30 mismatch samples | at most 400 mVpp | 194.3 mVpp | typ_1p20V_27C sample 4 | extracted core | met |
| enable to ready | at most 500 us | 345 us | every corner | extracted core | met |
| settled within, from ready to 2 ms | at most 100 mV | 1.59 mV | fast_1p32V_70C | extracted core | met |
| active power | at most 50 uW | 30.4 uW | typ_1p20V_27C | extracted core | met |
| power-down current | at most 200 nA | 33.7 nA | fast_1p32V_70C | extracted core | met |
| CMRR at 1 kHz, 10 mismatch samples (stretch) | at least 60 dB | 94.2 dB | typ_1p20V_27C sample 6 | extracted core | met |
| whole channel from enable, typical (function_typical) | 39.5 to 40.5 dB | 39.904 dB | typ_1p20V_27C | extracted core | met |
| the same at every corner (function_corners) | 39.5 to 40.5 dB | 39.858 dB | slow_1p08V_70C | extracted core | met |
| main loop phase margin | at least 45 deg | 99.3 deg | slow_1p08V_0C | extracted core | met |
| folded-cascode CMFB phase margin | at least 45 deg | 137.2 deg | fast_1p32V_70C | extracted core | met |
| output CMFB phase margin | at least 45 deg | 103.6 deg | fast_1p32V_70C | extracted core | met |
| vcm buffer phase margin | at least 45 deg | 67.9 deg | slow_1p08V_0C | extracted core | met |
| pseudo-resistor servo phase margin | at least 45 deg | 74.0 deg | fast_1p32V_70C | extracted core | met |
| bias start from zero | at most 100 us | 0.72 us | slow_1p08V_70C | schematic | met |
| model's 1 kHz gain against the transistors' (model_gain) | at most 0.3 dB | 0.0044 dB (model 39.886, transistors 39.890 dB) | slow_1p08V_0C | model and extracted core | met |
| sequencer bench failures (logic_bench) | 0 | 0 | typical | RTL and model | met |
| unknown outputs after reset (logic_reset) | 0 | 0 | typical | RTL and netlist | met |
| router violations (flow_routed) | 0 | 0 | | routed sequencer | met |
| setup slack, slow and fast, 5% derate (flow_setup) | at least 0 ns | 9997.7 ns (slow) | | routed sequencer | met |
| hold slack, slow and fast, 5% derate (flow_hold) | at least 0 ns | 0.099 ns (fast) | | routed sequencer | met |
| clock generator dead times, input and output | at least 20 ns | 48.5 and 48.2 ns | fast_1p32V_70C | schematic | met (own) |
| output chopper edges after input edges | at least 50 ns | 102.6 ns | fast_1p32V_70C | schematic | met (own) |
| phase line skew | at most 2 ns | 0.4 ns | slow_1p08V_0C | schematic | met (own) |
| ready after enable, and after a 2 us sleep | 350 to 351 us, 348 to 349 us | 350 us, 348 us | every corner | schematic | met (own) |
| power-up with enable high: edges to ready, release supply | 18 edges, 0.5 to 0.95 V | 18, 0.91 V | slow_1p08V_0C | schematic | met (own) |
| input-pair tail margin | at least 50 mV | 52.1 mV | slow_1p08V_0C | extracted core | met (own) |
| settled change in 3 mismatch samples, channel alone | at most 100 mV | 5.15 mV | typ_1p20V_27C sample 3 | extracted core | met (own) |
| core transconductance, held phase (core_gm) | at least 22 uS | 25.2 uS | fast_1p32V_70C | extracted core alone | met (own) |
| core summing-node capacitance (core_cg) | at most 60 fF | 55.4 fF | slow_1p08V_0C | extracted core alone | met (own) |
| DRC, LVS, extraction of the core | zero errors, match | zero errors, match | | layout | met |
| LU.b and wide-line spacing (rule script), pin labels | 0 | 0 (7.15 um to the farthest tie) | | layout | met (own) |

At 1 kHz the specified electrode divides the source against Cin by 0.31 dB, so the gain from
the electrode's source is about 39.55 dB at slow_1p08V_70C (README, section Input impedance and
the electrode).

## Power-down and wake-up

With enable low the sequencer is reset at once: bias_en falls, rst rises and ready falls. Every
analog branch is cut by a series switch, the sequencer sits behind its own header with
always-on holds on bias_en, rst and ready, and the outputs are pulled to vss. The channel then
draws 33.7 nA at fast_1p32V_70C with chop running.

When enable rises, bias_en follows on the 2nd rising chop edge and starts the bias. Reset holds
Cf shorted and both summing nodes at vcmb until the 14th edge, so the electrode's drift while
asleep is removed, and ready rises on the 18th edge (345 us after enable at every corner). A
channel wired with enable high from power-up is held in reset by a supply detector until the
supply passes 0.67 to 0.91 V on a 10 us ramp (powerup bench, schematic), and lower on a slower
ramp, and ready still comes on the 18th edge.

![wake-up](plot_wakeup.png)

## Plots

![gain against frequency](plot_gain.png)

![noise density](plot_noise.png)

![ripple](plot_ripple.png)

![layout of chopota](chopota_layout.png)

The plots are written by `doc/plots.py` from the run named in each, and the layout picture by
`layout/picture.py` (`make picture`).

## Area

The drawn core `chopota` is 23.2 um by 57.8 um, 1341.6 um² (sign-off figure). Cin and Cf take
about 0.42 mm² of MIM a channel (202 units of 44.7 um by 44.7 um), which is not drawn yet; the
channel's area is set by it.

## Open items

The list in `signoff/pending` holds every item not met, each with its reason:

| item | state |
|---|---|
| noise | unmet after three recorded attempts: 6.42 to 7.26 uVrms at three corners on the extracted core against 3 uVrms, and no figure at fast_1p32V_70C, where the noise bench loses its operating point at some search levels (`doc/noise_attempts.rst`) |
| imbalance_drift | unmet outside CI: the chopped imbalance at the summing nodes is 1.3 to 2.1 pA without mismatch, and 7.9 pA in one of ten mismatch samples at typical, over the pseudo-resistors' range, so that sample's output reaches a rail within seconds of ready (`doc/model.rst`) |
| settled_offset | unmet outside CI: the model puts the settled output offset at 33 mV at typ_1p20V_27C and 54 mV at slow_1p08V_0C without mismatch |
| crossing_powerup_ff_wcs, crossing_powerup_ss_bcs | unmet outside CI: the supply detector at two crossing corners (`doc/crossings.rst`) |

The settled offset seconds after ready is therefore not bounded in mismatch: a user must expect
the output to move by tens of mV over seconds, and a sample with a large chopper imbalance to
saturate.
