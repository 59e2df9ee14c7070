Transient solver stops on the chopped benches
=============================================

Chopped transients of the channel and of the macro sometimes stop with "timestep too small"
in ngspice 45, at a node that is driven by the bench through a resistor or by a kit buffer
(ben, rst, chop, enable). The same deck runs at one corner and stops at another, and a small
change elsewhere in the netlist moves the failure to another corner. The whole macro at
slow_1p08V_0C also had no operating point while asleep.

Cause: not found. The failures follow the switching events of the clock generator and the
sequencer under the tight tolerances that the kit flip-flops need.

Measures taken: a clock generator built from plain inverter delays
(``doc/failures/clkgen_timestep.rst``), vntol = 1e-5 for every run, looser tolerances on the
channel decks, and on the macro decks every node starting from zero (``uic``) and 1e13 Ohm from
every node to ground. The rows whose runs still stop stand in ``signoff/pending`` with the
figures seen where they ran.
