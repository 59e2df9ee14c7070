Bias
====

The bias block sets every current of the channel from one constant-gm beta
multiplier on rppd, and gives the cascode gates, the common-mode reference vcm
and a buffered copy vcmb. It runs from 3.7 to 6.5 uA and draws a few nA in
power-down.

Design
------

The beta multiplier has a diode-connected PMOS of W = 4u, L = 2u on one side,
whose gate is vbp, and an NMOS reference of W = 2u, L = 2u on the other, whose
gate is vbn. The degenerated NMOS is eight fingers of the reference over
80 kOhm, which gives 1.04 uA a branch at typ_1p20V_27C. Both NMOS devices sit
under a cascode biased by vbcn. The reference then works at about the Vds of
a sink under a vbcn cascode in the channel, and the degenerated device no
longer sees the supply, so the current moves by under 2% from 1.08 to 1.32 V.

The cascode gates and vcm come from replicas on a PTAT resistor drop. A
217 kOhm rppd from vdd carries the vbcp and vcm replica currents (0.5 uA each)
and drops about 0.2 V. The drop scales with I/gm of the beta multiplier and
so follows the saturation voltage of the L = 2u sources over the corners.
The replicas are placed as follows:

- vbcp is the gate of a diode-connected replica of the 6u/0.5u PMOS cascode
  at the same current density, with its source at the bottom of the drop. The
  source under the real cascode then has the drop as its Vsd.
- vcm is the gate of a diode-connected replica of the chopped stage's input
  device (10u/0.5u at 2.75 uA) at the same density, on the same drop. The
  pair's tail then keeps the drop as its Vsd, which leaves at least 50 mV over
  its saturation voltage.
- vbcn is the gate of a replica of the 4u/0.5u NMOS cascode at the same
  density, over 365 kOhm to vss, fed with 0.5 uA from vbp.

The sinks under these replicas are two vbn references in series under a vbcn
cascode, so their 0.5 uA does not depend on the node they drive.

vcmb is a Miller two-stage buffer with a class-AB output. The first stage is a
PMOS pair at 0.1 uA. Its output drives the NMOS output device and an equal
copy of it, and the PMOS output device gets 20 times a fixed 0.37 uA less that
copy. The output rests at 0.33 uA, sources 4.5 uA and sinks 10 uA at every
corner, and the whole buffer takes 1.2 uA. A 1.9 pF cmim sets the dominant
pole at the first-stage output.

Start-up is armed while en is low, when a node (kick) is charged to vdd.
After en rises, kick pulls vbp down until vbn and vbcn are both up. A 70 fF
cmim from kick to vdd also holds it high through a supply ramp with en already
high.

In power-down every branch is cut by an L = 0.13u switch (a PMOS with enb on
its gate or an NMOS with en). vbp and vbcp are pulled to vdd, and vbn, vbcn,
vcm and vcmb to vss.

Ports
-----

===========  =========  ==============================================================
port         direction  use
===========  =========  ==============================================================
vdd          supply     1.08 to 1.32 V
vss          supply
en           in         high runs the block, full swing
enb          in         exact complement of en
vbp          out        PMOS source gate, L = 2u, 0.25 uA/um at typ_1p20V_27C
vbcp         out        gate of the 6u/0.5u PMOS cascode over a 6u/2u source
vbn          out        NMOS sink gate, L = 2u, 0.5 uA/um at typ_1p20V_27C
vbcn         out        gate of the 4u/0.5u NMOS cascode over an 8.5u/2u sink
vcm          out        common-mode reference, gates only
vcmb         out        buffered vcm for the reset switches
vcmb_sense   in         the vcm buffer's inverting input, tied to vcmb in the channel
vpr          out        pseudo-resistor gates, from the servo
vpr_replica  in         the replica stack's gates, tied to vpr in the channel
===========  =========  ==============================================================

Using the bias
--------------

The per-um figures of vbp and vbn hold only for fingers close to the
reference widths, 4u for PMOS and 2u for NMOS. The kit's models make wide
single fingers carry more per um (at typ_1p20V_27C and Vds = 0.3 V an NMOS of
22u on vbn carries 24.9 uA as one finger and 11.1 uA as eleven fingers of 2u),
and a 22u/2u PMOS on vbp carries 3.8 uA as one finger and 5.6 uA as six
fingers. Wide mirrors must therefore be drawn in fingers of about the
reference width.

NMOS devices of L = 2u have a low output resistance (the 2u/2u copy of vbn
carries 1.01 uA at Vds = 0.3 V and 1.31 uA at 0.9 V), so an NMOS copy is only
accurate under a vbcn cascode.

Results
-------

All figures are from the schematic. The first table comes from
``benches/bias_start.sp`` run with plain ngspice 45 (``ngspice -b``) after the
corner's header (the cornerMOSlv, cornerRES and cornerCAP sections of the
corner, ``.temp``, ``.param vdd``, ``.options reltol=1e-4 trtol=1 method=gear``
and an ``.include`` of ``spice/bias.sp`` after the title line). The bench
starts every node at 0 V, ramps the supply in 1 us and raises en at 10 us
through 100 Ohm with a 5 ns edge. Final values are taken at 299 us, and the
power-down current is the supply current averaged from 350 to 400 us, after en
falls again at 300 us.
``signoff sim signoff/sibchopamp.toml bias_start --corner CORNER`` gives the
same figures at each corner.

================  =========  ========  =========  ========  ===========  ========
corner            ibias_ua   vcm_v     vcmb_v     start_us  active (uA)  pd_na
================  =========  ========  =========  ========  ===========  ========
typ_1p20V_27C     1.041      0.568     0.568      0.63      4.72         0.16
slow_1p08V_0C     0.825      0.431     0.432      0.65      3.69         0.03
slow_1p08V_70C    1.056      0.399     0.399      0.72      4.72         0.17
fast_1p32V_70C    1.408      0.685     0.685      0.64      6.48         5.7
================  =========  ========  =========  ========  ===========  ========

The limit on start_us is 100 us at every corner. The start-up time is the
last time step, after en rises, at which the probe current lies more than 10%
from its final value, so it is late by at most one step (50 ns).

The operating points and margins below come from an ngspice ``op`` of the
block with the chopped stage's devices as check loads. The tail (22u/2u, five
fingers) and a 6u/2u source (two fingers) sit behind a 6u/0.13u header that
carries 13 uA. The tail feeds two 10u/0.5u input devices with their gates at
vcm, the source feeds the 6u/0.5u cascode at vbcp, and an 8.5u/2u sink (four
fingers) on vbn sits under the 4u/0.5u cascode at vbcn with 2.75 times the
bias current folded in. A margin is Vds less the model's saturation voltage
(vdss). No committed bench repeats this run.

================  =====  =====  =====  =====  ===========  =============  =============
corner            vbp    vbn    vbcp   vbcn   tail Vsd,    source Vsd,    sink Vds,
                                              margin (mV)  margin (mV)    margin (mV)
================  =====  =====  =====  =====  ===========  =============  =============
typ_1p20V_27C     0.764  0.287  0.573  0.488  0.214, 74    0.211, 71      0.207, 75
slow_1p08V_0C     0.599  0.335  0.436  0.519  0.183, 59    0.180, 56      0.174, 56
slow_1p08V_70C    0.615  0.306  0.405  0.530  0.237, 81    0.233, 77      0.223, 74
fast_1p32V_70C    0.933  0.240  0.692  0.474  0.268, 103   0.265, 100     0.259, 103
================  =====  =====  =====  =====  ===========  =============  =============

With the tail's source at vdd and a pair of 16u/0.6u devices instead, the
tail margin at slow_1p08V_0C is 70 mV.

The vcmb buffer was checked at every corner in ngspice runs of the block
that are not kept as benches:

- vcmb is within 0.6 mV of vcm with no load (``op``). A DC load of 3 uA moves
  it by at most 1.2 mV when sourced and 2.8 mV when sunk.
- The loop, opened at the inverting input (``.ac``), keeps over 66 degrees of
  phase margin for 0.2 to 50 pF on vcmb, with a unity-gain frequency of 85 to
  176 kHz.
- With 45 pF in place of the 2 pF load in the bench above (``tran``), vcmb
  comes within 5 mV of vcm 7.0 to 8.6 us after en rises.

The two feedback inputs are ports so that the loops bench can break both bias
loops with the real channel on them: vcmb_pm (the vcm buffer with its reset and
recording loads) and vpr_pm (the pseudo-resistor servo with the replica and
every stack) are locked rows, 73.9 deg and 74.0 deg or more at the four corners
(``signoff sim`` runs of 2026-12-25, schematic, before the CI run named in the
README).

Variants of the bench also ran start-up with en tied high through a 1 us and
a 100 us supply ramp, and with en low for 20 us after running. The bias came
up in every case. It was running 1.5 us after the start of the 1 us ramp,
before the end of the 100 us ramp, and 0.72 us after en rose again.
