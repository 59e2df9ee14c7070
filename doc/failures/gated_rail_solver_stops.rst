Solver stops with the sequencer on its gated rail
=================================================

Once the sequencer ran from the gated rail vdd_seq, every transient that woke it stopped with
"timestep too small". A deck of the sequencer with its power domain and the bench's kit
buffers, chop from a pulse source with 0.5 or 5 ns edges, stopped at typ_1p20V_27C,
slow_1p08V_0C and slow_1p08V_70C at 270 us, on the 13th rising chop edge after enable, and
the whole-macro startup deck stopped at the same edge at typ_1p20V_27C and slow_1p08V_0C
(scratch runs and ``signoff sim`` runs of 2026-12-24, schematic). With ``set ngdebug`` ngspice
reports every node as nan on the first iteration after the edge, whatever the step.

What we measured:

- The stop did not move with reltol (1e-5 to 1e-3), trtol (1 or 7), the maximum step (20 to
  200 ns), gear or trapezoidal integration, KLU or Sparse, ``cshunt`` or ``abstol``.
- It went away with the rail tied to an ideal source, moved to another edge with ``rshunt``
  or a 1 Ohm rail, and moved with a chop source shifted by 1 us. It went away when the gate
  current of every kit device was switched off in a copy of the models (diagnosis only).
- It went away at all four corners when chop and enable came from PWL sources whose edges are
  cut into five segments and followed by breakpoints at 1, 2, 4, 8, 16 and 32 ns. Single
  segment PWL edges still stopped at fast_1p32V_70C on a falling chop edge, with the first
  node of the bench buffer swinging a few mV either side of ground from one step to the next.
- A rail clamp of 0.3u/0.13u pulled vdd_seq down in nanoseconds when enable fell and stopped
  one run at slow_1p08V_0C on that edge.

Cause: not fully found. The nan appears in the first Newton iteration after a source
breakpoint, and once it is there no smaller step recovers. Our reading is that the pulse
source's period arithmetic and large first steps across an edge let the kit devices' gate
current model be evaluated far from the solution, and that ngspice then iterates from that
point again.

Fix: the macro decks and the restart deck take chop from ``benches/chop.sp``, written by
``benches/gen_chop.py``, and enable from a PWL of the same form. The rail clamp is weak
(0.15u/2u), so vdd_seq falls over microseconds. With both, the sequencer deck woke, slept for
2 us and woke again with ready on the 18th rising chop edge each time at all four corners
(restart bench). One passing run of a deck still proves little, so every deck is run at every
corner.
