Power-down current over its limit
=================================

The powerdown bench (whole macro, enable low, chop running) gave 220 nA at fast_1p32V_70C
against at most 200 nA (run of 2026-12-23, schematic).

Cause: the sequencer's kit cells leak about 15 nA per flip-flop there, and the synthesised
sequencer has eight flip-flops and 19 other cells, about 160 to 190 nA in all. The analog
channel with its clock generator draws 27 nA in power-down at the same corner (a transient of
the channel alone, chop running).

Fix: not in this cut. The sequencer must be power-gated in power-down, behind a header switched
by enable, with always-on gates that hold bias_en low, rst high and ready low, and with its
asynchronous reset held until the gated rail is up. The row stands in ``signoff/pending``.
