Sequencer logic and flow
========================

The sequencer (``rtl/sequencer.sv``) counts rising chop edges from enable. Its first two flops
synchronise enable, and bias_en is the second of them. A counter starts with bias_en and stops
at its last count. rst is released N_RESET edges after bias_en, and ready rises N_SETTLE edges
after that. Enable low resets every flop at once. With the RTL's counts the edges are those of
the transistor benches (rows restart_ready and powerup_ready).

==========  ==============================  ==================================
output      rising chop edge after enable   N_RESET = 12, N_SETTLE = 4
==========  ==============================  ==================================
bias_en     2                               2nd (40 us at 50 kHz)
rst falls   2 + N_RESET                     14th
ready       2 + N_RESET + N_SETTLE          18th (360 us)
==========  ==============================  ==================================

Logic bench
-----------

``tests/logic/sequencer_tb.sv`` is a self-checking Icarus testbench (``iverilog -g2012``)
around the sequencer and the channel's real-number model (``model/channel_model.sv``). The
expected edges are computed from the bench's N_RESET and N_SETTLE parameters, and at the RTL's
counts the bench also checks that ready is on the 18th edge. It checks:

- bias_en, rst and ready one microsecond after every rising chop edge and in the middle of
  every chop phase, and that they change only on a rising chop edge or on enable falling;
- the edge on which ready rises, in every wake-up;
- enable low in the synchroniser, mid-reset and mid-count, each for 2 us or 50 us, after which
  the next wake-up must count from zero;
- enable low while chop is high, and with chop stopped, where bias_en must be low, rst high and
  ready low 10 ns later, before any chop edge;
- the model's output, which must stay within 1 uV of zero while rst is high or bias_en is low;
- the output at and after ready, with a 1 kHz tone of 100 uVpp at the input.

For the tone, the output is averaged over each chop period, so that the chopper ripple drops
out, and a sine, a cosine, an offset and a slope are fitted over each of the two whole
milliseconds from the ready edge. The slope and offset take up the slow recovery of the input
coupling after release. The gain must lie within 39.5 to 40.5 dB (94.41 to 105.93), the limits
of the gain_1k row that the transistor channel meets, since the model follows the transistors
to within 0.3 dB (row model_gain). The phase must be within 30 degrees, which a first-order
upper corner at 5 kHz (11 degrees at 1 kHz) meets and an inverted or delayed output does not.

The runner (``tests/logic/run_logic.py``, the command of bench ``logic``) runs the bench at
the RTL's counts (12 and 4) and at 3 and 2 and at 1 and 1, and prints the sum of failed checks
as ``failures``. A failed check is a figure, while a build error, a crash, a time-out or a
missing figure line ends the runner with an error and no figure.

Reset test
----------

``tests/logic/sequencer_reset_tb.sv`` starts with chop, enable and every flop unknown. It then
runs 200 trials (seed 7). Each trial drives both inputs to random levels (0, 1, x and z) for a
random time, puts random levels, x included, into every flop of the RTL, and applies enable
low with chop at random levels. Every output must be known 10 ns after enable falls, while
chop moves in reset and after each edge of the following wake-up. The runner counts unknown
output bits as ``unknown_outputs``. It runs the test on the RTL at the same three count pairs
and on the synthesised netlist (``build/sequencer/sequencer.v``, from ``make sequencer``) with
the kit's Verilog cells. The netlist keeps its state in the kit's primitives, so there the
random state comes from the random inputs alone.

Flow
----

``flow/run_flow.py`` (the command of bench ``flow``) takes the RTL through the kit's ORFS flow
(``flow/sequencer.mk``, platform ihp-sg13g2) into ``build/flow``. It synthesises with
read_slang on a 150 um square die with a 100 um square core, and repairs at the slow and fast
corners (CORNERS = slow fast) with a hold margin of 0.1 ns. The kit's own Liberty under
PDK_ROOT is used, the slow one at 1.08 V and 125 C and the fast one at 1.32 V and -40 C. These
bound the channel's corners (1.08 to 1.32 V, 0 to 70 C). The routed design is then timed at
each corner alone in OpenROAD (``flow/sequencer_timing.tcl``) with its extracted SPEF, the
propagated clock tree and a derate of 5% on every cell and net delay, late and early. The
figures are the router's last count of violations plus the antenna violations, and the worst
setup and hold slack over both corners. A missing tool, report or line, or any warning of the
timing run, ends the script with an error and no figure.

The constraints are in ``flow/sequencer.sdc``:

==================  ===========================================================================
item                constraint
==================  ===========================================================================
chop                clock, 20 us (50 kHz), 2 ns transition, uncertainty 1 ns setup, 0.1 ns hold
enable              2 ns transition, no timed path, since it is asynchronous to chop and reaches
                    only the resets and the synchroniser, whose later stages hold their reset
                    value at D until bias_en rises
bias_en, rst,       10 fF load (the always-on holds of the sequencer's power domain), settled
ready               within half a chop period (output delay 10 us), minimum output delay 0
==================  ===========================================================================

Runs
----

All runs were made on 2026-12-25, the first three in the branch where the bench was written.

- ``signoff sim signoff/sibchopamp.toml flow`` (commit 6fd3559): route_violations 0,
  setup_slack_ns 9997.699 (slow), hold_slack_ns 0.099 (fast; 0.380 at slow), in 53 s user and
  8 s system CPU time. The slack comes from the routed layout with its extracted capacitance.
- ``signoff sim signoff/sibchopamp.toml logic`` in a copy of the project with a stand-in for
  the channel model, kept outside the project, that has the model's interface, a gain of 100, a
  1 Hz and an 8 kHz corner and a 50 mVpp sawtooth at the chop frequency: failures 0,
  unknown_outputs 0, in 1.8 s user CPU time. The tone read a gain of 99.2 and a phase of
  -7.3 degrees, the stand-in's own values.
- ``python3 tests/logic/run_logic.py`` with the channel model itself, after both were merged
  (commit 4e18e5b): failures 0, unknown_outputs 0 at every count pair and on the netlist.
- With the planted fault (``tests/faults/release_one_cycle_late.patch``, rst released one edge
  late) applied to a copy, the logic bench gave failures 41, unknown_outputs 0.
- Mutations of the RTL tried outside the project, in copies of it, were all caught: ready one edge
  early, a single-flop synchroniser, a synchronous reset, rst without its reset value and a
  counter that enable does not clear. The reset test caught the synchronous reset, the
  counter that enable does not clear and a first synchroniser flop without its reset.
