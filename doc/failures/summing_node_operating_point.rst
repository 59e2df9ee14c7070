Summing-node operating point: leakage, solver and tail margin
=============================================================

First cut
---------

With the reset switches closed, 13 pA (typ_1p20V_27C) to 62 pA (fast_1p32V_70C) flowed into
each summing node, most of it through the gates of the on NMOS chopper switches and dummies at
L = 0.5 um. Through pseudo-resistors of 0.13 to 94 TOhm that current has no operating point
near vcm: ngspice found none at typ_1p20V_27C and fast_1p32V_70C, low_corner read 1.0 and 50 Hz
from the transient fallback, and the loops bench found none at slow_1p08V_0C (CI run of
2026-12-24 on a fresh clone, schematic).

Causes and fixes
----------------

- Gate leakage of the switches. The chopper and reset NMOS went to L = 0.13 um (1u/0.13u
  switches, 0.5u/0.13u dummies). The PMOS halves of the chopper were removed: their junctions
  to the vdd well leaked about 0.3 pA each into the summing nodes at slow_1p08V_70C, and at the
  highest vcm (0.66 V at fast_1p32V_70C) the NMOS switch still has 0.66 V of gate drive.
- Gate leakage of the input pair, which the closed chopper passes to the summing node: about
  2 pA a device at typical and 4 to 5 pA at fast_1p32V_70C, depending on its drain voltage. A
  0.4u/0.2u PMOS with its gate on vss and its source, drain and body on the summing node
  returns part of it (0.5 pA at typ_1p20V_27C).
- A fixed pseudo-resistor stack cannot carry that current at the slow corners. Its gates now
  follow a replica: a 1 nA current from the bias drives a wide replica stack (w = 150u, 1000
  fingers, one end on vss) through a small OTA that holds the replica's gate voltage at the
  drop that passes that current, so that each channel stack's saturation current is about
  1.1 pA at typical (0.56 pA at slow_1p08V_0C, 0.93 at slow_1p08V_70C, 2.3 at
  fast_1p32V_70C). The channel's stacks take the rest of the leakage with the summing node a
  few tens of mV above the output.
- vcm was lowered by about 20 mV (tap resistor to 238 kOhm) to keep the input tail's margin at
  that higher summing-node level.

Solver
------

Even with a few pA, Newton on the closed loop is unreliable: the summing nodes sit on about
10 GOhm and carry a current near ngspice's default current tolerance of 1 pA, so the iteration
stops early or wanders by tens of mV, and the result depends on unrelated netlist details. The
settings that solved both held phases at all four corners, in the low_corner and loops benches,
are ``reltol=1e-3 vntol=1e-2 abstol=1e-13 itl1=2000 gminfactor=2``; the benches name them with
this reason. A transient settle of 30 s with the chopper static (abstol 1e-14) gave 20 mV at
slow_1p08V_0C against 27 to 29 mV from Newton: the Newton level is good to a few mV, not
better.

The noise bench needs the level better and reads the leakage from it. It drives both summing
nodes through 1 Ohm at vcm plus an offset and searches the offset until the drives supply no
current (a bracket, then false position). The drive current there is resolved only to about
0.5 pA: two levels 1 uV apart gave +0.4 and -0.2 pA at typ_1p20V_27C, at reltol 1e-4 and 1e-6
alike, so the search ends once its bracket is 20 uV wide. A first form that started from the
closed-loop operating point failed at slow_1p08V_0C (no operating point) and one that started
from a fixed 0.5 V failed at slow_1p08V_70C (vcm 0.37 V there); starting at vcm solves at all
four corners.

Result
------

Summing nodes 18 to 32 mV above their outputs, tail margin 53 mV or more, low corner 0.93 to
5.1 Hz at the four corners (schematic; the noise, loops and low_corner benches of the CI run
named in the README). Leakage into each node is given by the noise bench as leak_pa.

After the reset switches moved
------------------------------

When the reset switches moved off the summing nodes (``reset_captured_offset.rst``), the CI run
of 2026-12-24 on a fresh clone lost fast_1p32V_70C in two benches: the loops bench found no
operating point in phase 0 at either voltage tolerance, and the noise bench's search hit a
level at which every stepping method failed (dynamic and true gmin stepping, source stepping
and the transient fallback), leaving the circuit's state unusable. The sign-off tool fails a
run on any such ngspice error, rightly, even where the deck recovers later.

Tried, each on the fast_1p32V_70C decks of that run in plain ngspice: gminfactor 10 and 1.5,
``noopiter``, ``gshunt`` of 1e-15 S, a ``reset`` before each search step, and moving a failed
search level by 50 uV. In loops, the current tolerance at ngspice's default of 1 pA (abstol
1e-12) and ``noopiter`` each solved fast_1p32V_70C, but ``noopiter`` then failed at
typ_1p20V_27C. In the noise search, the failures followed the level, not the starting state;
moving the level found the equilibrium but left error lines in the log.

Fix: both benches run at abstol 1e-12, and the noise bench adds ``rshunt=1e15`` (0.7 fA at 0.7
V, under 0.1% of the pA balanced). With both, ``signoff sim`` solved loops and noise at all four
corners on the first attempt (runs of 2026-12-24, schematic); the noise search with rshunt at
abstol 1e-13 still failed at fast_1p32V_70C. At 1 pA the drive current is resolved less finely
than before, so the summing-node level is good to a few mV, as the loops bench's always was.
