Power-down current over its limit
=================================

The powerdown bench (whole macro, enable low, chop running) gave 220 nA at fast_1p32V_70C
against at most 200 nA (run of 2026-12-23, schematic).

Cause: the sequencer's kit cells leak about 15 nA per flip-flop there, and the synthesised
sequencer has eight flip-flops and 19 other cells, about 160 to 190 nA in all. The analog
channel with its clock generator draws 27 nA in power-down at the same corner (a transient of
the channel alone, chop running).

Fix: the sequencer's kit cells run on their own rail vdd_seq, behind a PMOS header switched by
enable and clamped weakly to vss while asleep (``spice/seqpower.sp``). Always-on gates hold
bias_en low, rst high and ready low while enable is low, chop reaches the sequencer through an
always-on gate, its asynchronous reset is held until the gated rail has passed a detector, and
a kit clock gate stops its clock once ready is high. The powerdown bench reads 31.3 nA at
fast_1p32V_70C with the sequencer included (``signoff sim`` run of 2026-12-24, schematic), and
the restart bench shows ready on the 18th rising chop edge after each of two wake-ups at all
four corners.
