Transient solver stops on the chopped benches
=============================================

Chopped transients of the channel and of the macro sometimes stop with "timestep too small"
in ngspice 45, at a node that is driven by the bench through a resistor or by a kit buffer
(ben, rst, chop, enable). The same deck runs at one corner and stops at another, and a small
change elsewhere in the netlist moves the failure to another corner. The whole macro at
slow_1p08V_0C also had no operating point while asleep.

Cause: not found. The failures follow the switching events of the clock generator and the
sequencer under the tight tolerances that the kit flip-flops need.

Measures taken in the first cut: a clock generator built from plain inverter delays
(``doc/failures/clkgen_timestep.rst``), vntol = 1e-5 for every run, looser tolerances on the
channel decks, and on the macro decks every node starting from zero (``uic``) and 1e13 Ohm from
every node to ground.

Second cut: the stops at gate-only lines came from the benches' drives, control inputs fed
through 100 Ohm into about 20 fF, a pole of a few ps. Every control pin is now driven by a kit
buffer cell (sg13g2_buf_2) from a PWL or pulse source; the macro decks take chop and enable from
PWL edges cut into five segments with breakpoints after them
(``gated_rail_solver_stops.rst``). ``uic`` and ``rshunt`` are gone: the channel decks start
with the bias enabled, since the sleeping channel has no operating point (its summing nodes
float), and the startup, function and power decks ramp the supply from zero, so the sleeping macro
starts from the trivial all-zero point. The bias_start deck keeps ``uic``, because its row is
the start-up of the bias from every node at zero. Each deck was run at all four corners before it was trusted.
