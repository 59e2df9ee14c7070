Loop and tail probes: operating points lost to netlist changes
==============================================================

The loops bench breaks the vcm buffer and the pseudo-resistor gate servo for their phase
margins, and the loops and noise benches judge the input pair's tail on a copy of it (22u/2u,
ng = 5) placed in the bench, because an extracted core renumbers its devices and a read of the
tail inside it breaks. Both kinds of probe are meant to leave the channel's operating point
alone. The first versions did not, although they changed nothing in exact arithmetic.

Failures
--------

- The first tail copy in the loops bench had its gate, drain and source on voltage-controlled
  sources that followed vbp, the tail's drain net and vdd. Phase 1 then found no operating
  point at typ_1p20V_27C at either voltage tolerance: gmin stepping, source stepping and the
  transient fallback all failed with every node at NaN. The deck without the copy solved, and
  so did the copy on independent sources.
- The first breaks were zero-volt sources (and a zero current source) inside the bias block,
  whose AC values a subcircuit parameter set. The loops bench solved at all four corners with
  them, but the noise bench's search for the summing nodes' equilibrium then met a search
  level with no operating point at slow_1p08V_0C and at slow_1p08V_70C, with the tail copy on
  controlled sources and with it on independent ones. At slow_1p08V_70C the bias block without
  the sources, or the sources without the copy, each solved at every level.
- With the sources gone from the bias block, the noise bench with the tail copy on independent
  sources still lost the operating point at slow_1p08V_0C, at the fixed second search level
  (vcm plus 30 mV).

Cause
-----

Both operating points were already marginal: each needs gmin stepping, and the noise bench
its 1e15 Ohm shunt as well. Any extra element changes the path that the stepping takes, and
ngspice's default stepping (a factor of 10 a step) lost the path at some levels. The summing
nodes' drive current is resolved only to about 0.5 pA, and an extra element moved it by about
0.3 pA at slow_1p08V_70C, so the search also visited other levels.

Fixes
-----

- The bias block contains no probe. Its vcm buffer's inverting input (vcmb_sense) and its
  replica's gates (vpr_replica) are ports, tied to vcmb and vpr in the channel, so the
  channel's netlist solves exactly as before. The loops bench places the probe sources between
  those ports.
- The tail copy sits on independent sources in both benches. Once the operating point is
  found, the sources are set to the tail's gate, drain and source voltages, and one more
  operating point solves the copy with the channel unchanged. A figure is given only if the
  copy's Vds matches the tail's net Vds to 0.1 mV. In a run at typ_1p20V_27C that also read the
  device inside the core, the copy and the tail agreed in Vds and Vdss to six digits in both
  phases (0.211498 and 0.142161 V in phase 0).
- The noise bench steps gmin by a factor of 2, as the loops bench already did. Alone in a deck
  of the two operating points at slow_1p08V_0C (vcm and vcm plus 30 mV), that solved both,
  where the default factor lost the first.
