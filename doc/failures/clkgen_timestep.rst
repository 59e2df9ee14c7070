Clock generator that stopped the transient solver
=================================================

The first clock generator timed its dead times with weak 0.15u/15u PMOS devices charging MIM
capacitors. On its own it met every figure at the four corners, but chopped transients of the
channel stopped with "timestep too small" within the first few chop periods, at every maximum
step tried from 20 ns to 200 ns and with several solver options.

Cause: the ramp nodes move by nA into tens of fF and then snap through a long-channel
inverter, which the solver could not follow from the large steps that the rest of the channel
allows between chop edges.

Fix: the dead times and the output delay now come from chains of four L = 4u inverters, each
loaded by a MOS capacitor. The dead time is 48 to 72 ns and the output delay 103 to 152 ns over
the four corners (clkgen bench, schematic), and the channel benches run with a 200 ns maximum
step. The channel decks, which hold no kit flip-flop, also set reltol = 1e-3 and trtol = 7,
which made them three times faster with the 1 kHz gain unchanged to 0.002 dB at typical.
