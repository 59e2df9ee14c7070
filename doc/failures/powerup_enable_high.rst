Power-up with enable already high
=================================

Nothing in the specification holds enable low while the supply comes up. The powerup bench
ramps the supply from zero in 10 us with enable from a kit buffer whose input and supply ramp
with vdd, and counts the rising chop edges from the release of the sequencer's reset to ready.
Its rows are ``powerup_ready`` (18 edges) and ``powerup_release`` (the supply at the release,
0.5 to 0.95 V). Both stay unmet and listed in ``signoff/pending``.

The fault
---------

The reset hold in ``spice/seqpower.sp`` compares the cut rail with vdd. With enable low at
power-up the header is off and the rail stays at vss until enable rises, so the hold works.
With enable high both rails ramp together, so the hold lets go at any supply. The bench as
built (``signoff sim`` of 2026-12-25, schematic) gives:

================  ===================  ============
corner            release at (V)       ready edges
================  ===================  ============
typ_1p20V_27C     0.379                18
slow_1p08V_0C     stopped at 4.33 us   none
slow_1p08V_70C    0.409                18
fast_1p32V_70C    0.269                18
================  ===================  ============

At slow_1p08V_0C ngspice stops with "timestep too small" in the sequencer's kit flip-flops,
held in reset while their rail ramps through 0.3 to 0.5 V. The message names the enable
buffer, which is only the first node in netlist order.

Attempt 1: MOS-only detectors
-----------------------------

Mirrored diode stacks against a pull-up, latching versions, and a diode-dropped node into a
comparator with a MOS sink whose gate is on vdd. In weak inversion every current is
exp((V - Vt)/nVT), and when both sides of a comparison have their gate drive on vdd the supply
cancels, so there is no supply threshold. The stacks signalled good at 0.1 to 0.2 V and the
latches latched early. The best version released at 0.79 V (typ_1p20V_27C), 1.00 V
(slow_1p08V_0C), 0.84 V (slow_1p08V_70C) and 0.47 V (fast_1p32V_70C) on a 1 ms ramp, drew
0.65 to 0.8 uA, and signalled good from the start of a 10 us ramp at fast_1p32V_70C (scratch
runs of the detector alone).

Attempt 2: resistor loads, detector in the awake gate
-----------------------------------------------------

A long diode-connected PMOS (0.3u/10u) into 6 MOhm of rhigh, a long comparator NMOS (0.8u/10u)
against 6 MOhm from vdd, a weak PMOS for hysteresis and enable-gated feet, so that no current
flows asleep. A resistor's current is linear in voltage, so it sets a threshold against the
MOS exponential. The detector alone (scratch runs with enable tied to vdd) released at

================  ===============  ===============  ===============
corner            10 us ramp (V)   1 ms ramp (V)    current (uA)
================  ===============  ===============  ===============
typ_1p20V_27C     0.779            0.706            0.35
slow_1p08V_0C     0.887            0.814            0.24
slow_1p08V_70C    0.821            0.746            0.27
fast_1p32V_70C    0.646            0.573            0.56
================  ===============  ===============  ===============

An earlier sizing (12 MOhm loads) had 70 to 140 mV of hysteresis and settled in 42 to 64 ns
once enable rose with the supply up; those two checks were not repeated on the final sizes,
and the 12 MOhm load lagged a 10 us ramp through its own capacitance enough to release at
0.42 V. Its output was put into the NOR that makes ``awake``, beside enable and the rail detector.
The restart bench ran at typ_1p20V_27C and slow_1p08V_0C (350 and 348 us, as before), but the
powerup bench still stopped at 4.32 us (slow_1p08V_0C) and 6.36 us (typ_1p20V_27C): the
header follows enable, so the flip-flops still ramp with the supply while they are held in
reset, which is where ngspice stops.

Attempt 3: the detector holds the cut rail down
-----------------------------------------------

The same detector, with the header and the clamp gated by NAND(enable, supply good) instead
of by enable alone, so that the cut rail stays at vss until the supply has passed the
threshold and then comes up in one step. Tried with a plain inverter after the detector, with
a Schmitt trigger there, with a capacitor on the detector's output, and with rppd in place of
rhigh. Every version stopped the restart bench, which ran before the change, 2.5 to 47 ns after
its first enable edge at typ_1p20V_27C and slow_1p08V_0C (and after the second edge at
slow_1p08V_70C and fast_1p32V_70C), with the same stop at a maximum step of 190 ns as at
200 ns, so the stop is not a chance of the time grid. The powerup bench stopped at the release
(6.4 us at typ_1p20V_27C, 8.4 us at slow_1p08V_0C). The powerdown bench gave 33.8 nA at
fast_1p32V_70C with it, against 31.3 nA.

Where it stands
---------------

The circuit is left as it was, since every version that holds the flip-flops' rail down broke
the restart rows, which hold today. Runs of the restart bench to 20.2 us at typ_1p20V_27C with
the waveforms saved narrowed the stop down:

- The detector trips 25 ns after the enable edge, and ngspice stops as its output starts to
  rise, with the header still off and the cut rail still at vss.
- With the detector's output driving only a dummy inverter (the header on enable alone) the
  run goes through, and so it does with the sequencer's instance taken out of the deck.
- A slower pull-down of the header gate, a buffer chain in front of the header, the clamp on
  enable alone, no decoupling on the cut rail, and trtol 1 in place of 7 each still stopped at
  the same time.

So the stop comes from the kit flip-flops powering up from a rail at vss, all their nodes at
zero, away from a source edge; the same power-up at the enable edge, where the source's
breakpoints keep the steps short, runs. A soft start of the cut rail, or a rail that is never
left fully discharged, is the next thing to try.
