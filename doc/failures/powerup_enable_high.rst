Power-up with enable already high
=================================

Nothing in the specification holds enable low while the supply comes up. The powerup bench
ramps the supply from zero in 10 us with enable from a kit buffer whose input and supply ramp
with vdd, and counts the rising chop edges from the release of the sequencer's reset to ready.
Its own rows are ``powerup_ready`` (18 edges) and ``powerup_release`` (the supply at the
release, 0.5 to 0.95 V).

The fault
---------

The reset hold in ``spice/seqpower.sp`` compared the cut rail with vdd. With enable low at
power-up the header is off and the rail stays at vss until enable rises, so the hold works.
With enable high both rails ramp together, so the hold let go at any supply. The bench on the
old circuit (``signoff sim`` of 2026-12-25, schematic) gave:

================  ===================  ============
corner            release at (V)       ready edges
================  ===================  ============
typ_1p20V_27C     0.379                18
slow_1p08V_0C     stopped at 4.33 us   none
slow_1p08V_70C    0.409                18
fast_1p32V_70C    0.269                18
================  ===================  ============

At slow_1p08V_0C ngspice stopped with "timestep too small" in the sequencer's kit flip-flops,
held in reset while their rail ramped through 0.3 to 0.5 V. The message names the enable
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

An earlier sizing (12 MOhm loads) lagged a 10 us ramp through the resistors' own capacitance
enough to release at 0.42 V. Put into the NOR that makes ``awake``, the detector kept the
restart rows, but the powerup bench still stopped at 4.32 us (slow_1p08V_0C) and 6.36 us
(typ_1p20V_27C): the header followed enable, so the flip-flops still ramped with the supply
while held in reset.

Attempt 3: the detector holds the cut rail down
-----------------------------------------------

The same detector, followed by a Schmitt trigger, gates the header and the clamp through
NAND(enable, supply good), so that the cut rail stays at vss until the supply has passed the
threshold and then comes up in one step. As first built it stopped the restart bench 2.5 to
47 ns after its enable edges and the powerup bench at the release. Runs of the restart bench
to 20.2 us with the waveforms saved narrowed that down:

- ngspice stops as the detector's output starts to rise, 25 ns after the enable edge at
  typ_1p20V_27C, with the header still off;
- with that output driving only a dummy inverter, or with the sequencer's instance taken out,
  the run goes through;
- a slower pull-down of the header gate, a buffer chain, no decoupling on the cut rail, trtol
  1, rshunt, gmin and itl4 each still stopped at the same time, while a maximum step of 1 ns
  ran through.

So ngspice found no solution for the kit flip-flops waking on the cut rail when it came to
that moment from a step of tens of ns, as it does when the header turns on at an enable edge,
where the source's breakpoints keep the steps short. The fix is in the benches: the function
and restart decks carry a comb of breakpoints every 1 ns over the 200 ns after each enable
edge, and the powerup deck one every 2 ns over 3 to 10 us of its ramp (a 0.5 mV triangle into
1 MOhm on a node of its own, set from the control block). With a comb of 2 ns the function
deck still stopped at slow_1p08V_0C, 61 ns after its enable edge; at 1 ns and at 0.5 ns it ran
through that edge. The restart deck's measures moved into its control block, where the comb
is set.

Result
------

``signoff sim`` runs of 2026-12-25, schematic:

================  ==============  ============  ================  ==================
corner            release (V)     ready edges   restart (us)      function gain (dB)
================  ==============  ============  ================  ==================
typ_1p20V_27C     0.803           18            350, 348          39.904
slow_1p08V_0C     0.915           18            350, 348          39.882
slow_1p08V_70C    0.849           18            350, 348          39.861
fast_1p32V_70C    0.667           18            350, 348          39.881
================  ==============  ============  ================  ==================

The powerdown bench reads 33.8 nA at fast_1p32V_70C against 31.3 nA before, the detector's
leakage. The detector draws 0.24 to 0.56 uA while enabled (attempt 2's scratch runs). The
release at slow_1p08V_0C, 0.915 V on the 10 us ramp, is the closest to its limit; on a slow
ramp it releases about 70 mV lower.
