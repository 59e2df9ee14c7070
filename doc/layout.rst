Drawn core
==========

The chopped first stage ``chopota`` (input chopper, PMOS-input folded cascode, output chopper)
is drawn by ``layout/chopota.py``, which ``make layout`` runs in KLayout to write
``build/gds/chopota.gds``. The script places the kit's own SG13_dev PCells, one device at a
time, and draws every wire itself. It is 23.2 um wide and 57.8 um tall, 1341.6 um² (the
sign-off figure ``chopota.area_um2``). Every other block of the channel is still simulated from
its schematic, and every bench of the channel simulates the extracted core.

.. image:: chopota_layout.png
   :width: 260

The picture is written by ``layout/picture.py`` (``make picture``) from the GDS of the commit.

Floorplan
---------

Rows run across the core, from the bottom:

=====================  ==============================================================
row                    devices
=====================  ==============================================================
substrate tie          ptap1 across the whole width
foot                   4u/0.13u in two fingers, gate ``en``
sinks                  two rows of four 4.25u/4u fingers, BAAB under ABBA
substrate tie
output chopper         four 1u/0.13u switches, eight 0.5u/0.13u dummies
NMOS cascodes          four 2u/0.5u fingers, ABBA
substrate tie
n-well tie             ntap1, 1 um tall
PMOS sources           four 3u/2u fingers, ABBA
PMOS cascodes          four 3u/0.5u fingers, ABBA
tail                   22u/2u, one PCell of five fingers
n-well tie
input pair             eight 2.5u/0.5u fingers, BAABBAAB, a shorted dummy at each end
input chopper          as the output chopper, mirrored vertically
substrate tie
=====================  ==============================================================

A is the positive half (xin1, xsink1, xcn1, xsrc1, xcp1) and B the negative one. The input
chopper sits directly above the pair, so the gate nets gp and gn run only from the chopper's
switches down to the pair's gates.

Wiring uses three metals. Metal1 stays inside a row: the PCells' source and drain strips, gate
bars and stubs to the vias. Metal2 runs across the core in lines, one per net in each wiring
zone, 0.2 um wide on a 0.6 um pitch (0.45 um over the NMOS cascodes). Metal3 runs up and down
in columns, one per net at its own x, mirrored about the core's axis for the matched halves
(fp and fn at ±3.0 um, fop and fon at ±3.6 um, tp1 and tp2 at ±4.2 um), with supplies and bias
at the sides. The chopper signals have their pins on Metal2 at the left and right edges (sump,
the phase lines and s2p on the left, sumn and s2n on the right), and the supplies, bias, en,
fop and fon on Metal3 at the bottom edge. Every port has a pin label, and the nets tail, gp
and gn are labelled for the benches.

Matching
--------

- The input pair is a one-dimensional common centroid: both halves have four fingers whose
  centre is the core's axis, with a shorted dummy at each end. The order BAABBAAB, rather than
  ABBAABBA, keeps every gp gate stub at least 0.37 um from the chopper strips that come down
  past it to the gn line, which the script checks.
- The sinks are a two-dimensional common centroid (BAAB over ABBA); the NMOS cascodes, the
  PMOS sources and the PMOS cascodes are ABBA. In each row the right half is the mirror image
  of the left.
- Each chopper is one row of twelve devices mirrored about the axis: the left half carries the
  a-side net sump (or fop), the right half sumn (or fon), and each switch has its two
  half-size dummies beside it on the same node. The a-side line is split at the axis, so sump
  and sumn see the same wiring. The b-side lines (gp and gn of the input chopper) run the full
  width, and the chopper's strips and the pair's gate stubs land on the same two lines.
- Grounded Metal2 lines lie between the a-side line and the first b line and between the two b
  lines (``doc/failures/gate_line_coupling.rst``).

Rule script
-----------

``layout/rules.py`` measures two of the kit's rules on the GDS, and the command bench rules of
``signoff/chopota.toml`` prints its figures, with the ports of the extracted subcircuit that
have no pin label in the top cell. In the sign-off run of ``signoff/chopota.toml`` on
2026-12-25:

======================================================  ========
figure                                                  drawn core
======================================================  ========
LU.b: N+ pieces with a part over 20 um from a tie       0
LU.b: farthest point of N+ from a tie                   7.15 um
spacing beside wide lines, Metal1 to TopMetal2          0 gaps
ports with no pin label                                 0 of 21
======================================================  ========

Every point of each N+ area is measured, not only its edges. On a two-line test layout the
kit's DRC deck flagged a 0.21 um Metal1 gap beside a 0.16 um line next to a 0.5 um one, but
gave no marker for the same gap between two 0.5 um lines (``run_drc.py``, 2026-12-25); the
script counts both. The tests in ``tests/test_layout_rules.py`` write small layouts that pass
and break each rule.

Sign-off of the core
--------------------

``signoff run signoff/chopota.toml`` gives zero errors in the kit's KLayout deck (density and
antenna rules are not run), an LVS match with the parallel fingers merged and the shorted
dummies dropped, and a capacitance-only extraction. Its bench core holds the chopper in each
phase, biases the core from copies of the bias block's reference branches, drives the summing
nodes differentially around vcm and holds the output chopper's far side at the output stage's
input level:

==============  ===========================  ===========================
corner          Gm, extracted (schematic)    Cg, extracted (schematic)
==============  ===========================  ===========================
typ_1p20V_27C   28.4 uS (27.9)               54.0 fF (45.5)
slow_1p08V_0C   30.5 uS (29.8)               55.4 fF (46.6)
slow_1p08V_70C  25.3 uS (24.9)               54.3 fF (44.7)
fast_1p32V_70C  25.2 uS (25.2)               52.4 fF (44.0)
==============  ===========================  ===========================

(``signoff sim signoff/chopota.toml core``, 2026-12-25, worse of the two phases.) Cg here is
one summing node's whole capacitance into the core with the other node in antiphase: the
pair's gates, the switches and dummies on both sides and their wiring. The extracted
netlist puts 6.4 fF of wiring on gp and 5.8 fF on gn, against the 5 fF each that the
schematic carried as an estimate until the core was drawn, and the two phases differ by 0.6
fF at typ_1p20V_27C. The core's other nets carry 14.2 and 13.6 fF (fp, fn), 9.2 and 10.7 fF
(fop, fon) and 7.9 fF (tail), against estimates of 5, 5, 7 and 7 fF.

The noise bench measures the switched part of Cg alone (closed less open). It rose from 45.7
to 47.2 fF at slow_1p08V_70C with the extracted core, and the noise estimate there from 7.22
to 7.26 uVrms (``doc/noise_attempts.rst``).

Layout fault
------------

``tests/faults/pair_drains_on_one_line.patch`` is a deliberate slip in the layout script: the
pair's B fingers take the A fingers' drain line, so both halves drain into fp. The core bench
then reads a Gm of a few pS at every corner, against the row's 22 uS, and the fault run
catches it; LVS and DRC (a Metal2 stub under the minimum area) fail on it as well.
