Loop and tail probes: operating points lost to netlist changes
==============================================================

The loops bench breaks the vcm buffer and the pseudo-resistor gate servo for their phase
margins, and judges the input pair's tail on a copy of it (22u/2u, ng = 5) placed in the
bench, because an extracted core renumbers its devices and a read of the tail inside it
breaks. Both kinds of probe are meant to leave the channel's operating point alone. The first
versions did not, although they changed nothing in exact arithmetic.

Failures
--------

- The first tail copy in the loops bench had its gate, drain and source on voltage-controlled
  sources that followed vbp, the tail's drain net and vdd. Phase 1 then found no operating
  point at typ_1p20V_27C at either voltage tolerance: gmin stepping, source stepping and the
  transient fallback all failed with every node at NaN. The deck without the copy solved, and
  so did the copy on independent sources.
- The first breaks were zero-volt sources (and a zero current source) inside the bias block,
  whose AC values a subcircuit parameter set. The loops bench solved at all four corners with
  them, but the noise bench's search for the summing nodes' equilibrium, with a tail copy of
  its own, then met a search level with no operating point at slow_1p08V_0C and at
  slow_1p08V_70C, with the copy on controlled sources and with it on independent ones. At
  slow_1p08V_70C the bias block without the sources, or the sources without the copy, each
  solved at every level.
- With the sources gone from the bias block, the noise bench with its tail copy on
  independent sources still lost the operating point at slow_1p08V_0C, at the second search
  level (vcm plus 30 mV, a fixed level, so the same in every run). Slower gmin stepping (a
  factor of 2 a step) with 2000 Newton iterations solved that level but lost another at
  slow_1p08V_70C.

Cause
-----

Both operating points were already marginal: each needs gmin stepping from a fresh start,
and the noise bench its 1e15 Ohm shunt as well. Any extra element changes the order in which
the solver eliminates, and so the path that the stepping takes, and the noise bench solves up
to a dozen levels afresh, each a new chance to lose the path.

Fixes
-----

- The bias block contains no probe. Its vcm buffer's inverting input (vcmb_sense) and its
  replica's gates (vpr_replica) are ports, tied to vcmb and vpr in the channel, so the
  channel's netlist solves exactly as before. The loops bench places the probe sources between
  those ports.
- The tail copy in the loops bench sits on independent sources. Once the operating point is
  found, the sources are set to the tail's gate, drain and source voltages, and one more
  operating point solves the copy with the channel unchanged. A phase is accepted only if the
  copy's Vds matches the tail's net Vds to 0.1 mV. In a run at typ_1p20V_27C that also read the
  device inside the core, the copy and the tail agreed in Vds and Vdss to six digits in both
  phases (0.211498 and 0.142161 V in phase 0).

Noise bench
-----------

The noise bench prints the tail's Vds from nets only (vdd less the net ``tail`` of the core)
and no margin, and the own row tail_margin reads the loops bench, whose copy holds. The noise
bench gave the same 6.3847 uVrms at slow_1p08V_0C with the net read as with the device read
(``signoff sim`` of 2026-12-25). A copy in the noise bench would need a search that does not
depend on fresh solutions. One was tried: the levels swept from vcm up
by 0.3 V in 0.5 mV steps, each solved from the one below (601 levels in 7.6 s at
slow_1p08V_0C), with the equilibrium at the zero of a straight line fitted to the drive
current over 5 mV either side of its first change of sign, since the drive scatters by about
0.4 pA from level to level. The sweep solved at both slow corners, and the whole deck ran at
slow_1p08V_70C, but at slow_1p08V_0C the fresh operating point at the fitted level, which the
later analyses need, failed in the same way. Those fresh solutions remain to be made robust
before the copy can go into the noise bench.
