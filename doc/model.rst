Channel model
=============

The real-number model ``model/channel_model.sv`` stands in for the channel in records too long
for a transistor transient, and in the sequencer's logic bench. It is differential, runs on a
fixed time step in Icarus (``iverilog -g2012``), and takes its parameters per corner from block
runs that the model bench makes at that corner. Its defaults are the typical corner's, so a
bench may instantiate it bare.

The model
---------

Each step solves the charge at the summing nodes and the amplifier's output, in differential
quantities (vin = inp - inn, vsum = sump - sumn, vout = outp - outn):

- charge = Ctot vsum - Cin vin + Cf vout, with Ctot = Cin + Cf + Cp;
- d(charge)/dt = IIMB - ipr - 2 vsum / Rsw, where Rsw = 1/(4 fchop Cg) is the switched input
  capacitance between the summing nodes;
- ipr = 2 ISAT tanh((vout + vsum) / (2 RPR ISAT)), the two pseudo-resistors, linear at RPR and
  limited to twice their current range toward saturation;
- d(drive)/dt = wu (vsum + m VOS) - wp drive, with m = +1 while chop is high and -1 while it
  is low, so the output chopper commutes the first stage's offset and the Miller stage
  integrates it into the ripple triangle;
- vout = VMAX tanh(drive / VMAX), the output swing.

The amplifier's unity-gain frequency wu = 2 pi FC / (beta + 1/A0), with beta = Cf / Ctot, puts
the closed loop's pole at the upper corner FC, and wp = wu / A0 gives the DC gain A0. The
closed-loop gain is then Cin/Cf with the loss of the finite loop gain A0 beta, the low corner is
1/(2 pi RPR Cf), and a DC imbalance IIMB settles the output at about RPR IIMB after several
RPR Cf. With bias_en low or rst high the output is held at 0, Cf is cleared and the input
capacitors follow the pins. The step DT is 100 ns by default, and the model stops at
elaboration if 2 pi FC DT exceeds 0.1.

=========  =======================================================  ==============
parameter  meaning                                                  from
=========  =======================================================  ==============
CIN        input capacitor, a side                                  .ac of cin_array
CF         feedback capacitor, a side: one unit of the input array  .ac of one unit
CP         summing node to ground, the drawn core's input           .ac of a core copy
A0         amplifier gain at DC, summing nodes to outputs           .ac of the channel
FC         closed-loop upper corner                                 .ac of the channel
RPR        pseudo-resistor seen from its output end                 .dc of a stack copy
ISAT       stack current from its operating point to saturation     .dc of a stack copy
CG         capacitance the input chopper moves at each gate         .ac of a core copy
FCHOP      chopper frequency                                        bench, 50 kHz
VOS        first-stage offset                                       held operating points
IIMB       DC current into sump less that into sumn, chopped        transient, nodes held
VMAX       differential output swing, each way                      forced operating points
DT         time step                                                100 ns
=========  =======================================================  ==============

The model bench
---------------

``benches/model_bench.py`` is the command bench ``model`` of the sign-off configuration. At
each corner it writes its decks into the run folder from the templates ``benches/model_*.sp``,
each including the corner's header and the netlist of the cells (the core ``chopota`` from its
layout), and runs them:

- ``loop``: the channel with the choppers held, closed-loop operating points in both phases
  (the offset that flips with the phase is VOS), an .ac in phase 1 (A0 from vout/vsum at
  0.1 Hz, FC as the upper -3 dB point from the peak), and a 50 us chopped transient with both
  summing nodes held at their mean level and both outputs at theirs, whose holds take out the
  imbalance IIMB;
- ``parts``: .ac of cin_array and of one of its units, and a .dc of a pseudo-resistor copy at
  the channel's vpr, its output end swept 300 mV each way from the output level;
- ``core``: the swing, from two operating points of the channel with its summing nodes forced
  10 mV apart each way, and Cg and Cp from a copy of the drawn core with its chopper closed and
  with every switch open;
- the model in Icarus with 100 uVpp at 1 kHz, its parameters in a defparam file;
- ``gain``: the transistors' chopped transient of the channel with the gain bench's electrode,
  kit buffers and tolerances, 1.19 ms long with reset open at 20 us.

Both gains are fitted by ``benches/measure.py`` to the chop-period averages from 165 us to
1.185 ms. The bench prints gain_error_db, both gains, every parameter and four check figures:
the channel's own held .ac gain at 1 kHz, its low corner against 1/(2 pi RPR Cf), and the
offset of the held operating points that does not flip with the phase. It exits non-zero and
prints no figure when a deck stops, an operating point falls back to a transient one or does
not settle, a record is missing or garbled, or a fit fails.

Results
-------

``signoff sim signoff/sibchopamp.toml model --corner CORNER`` on 2026-12-25 at commits 9cc209b
and 0266fc7, which hold the same bench, extracted core, two runs at a time on a shared machine. CPU seconds are those of the bench's
children, printed in each run's ``command.log``.

================  ==========  ===============  ==========  ==========
corner            model (dB)  transistors (dB)  error (dB)  CPU (s)
================  ==========  ===============  ==========  ==========
typ_1p20V_27C     39.905      39.907           0.0020      150
slow_1p08V_0C     39.886      39.892           0.0067      149
slow_1p08V_70C    39.862      39.860           0.0020      145
fast_1p32V_70C    39.875      39.873           0.0018      143
================  ==========  ===============  ==========  ==========

The row holds with a wide margin at every corner. Of each corner's CPU time the transient took
108 to 115 s, the loop deck 19 to 21 s and the core deck 10 to 17 s. The row costs about
10 CPU minutes at four corners, against the 2 minutes a corner that was aimed at, since the
machine ran 25% slower than idle during these runs (the gain transient took 102 s at
typ_1p20V_27C on a quieter machine).

Since commit 530d20d the gain transient runs at reltol 4e-3 instead of the gain bench's 2e-3,
which the row's 0.3 dB leaves room for (``doc/failures/cpu_budget.rst``). In the ``.ci/run`` of
083e6e4 the errors were 0.0015, 0.0044, 0.0035 and 0.0006 dB at typ_1p20V_27C,
slow_1p08V_0C, slow_1p08V_70C and fast_1p32V_70C (transistors 39.907, 39.890, 39.858 and
39.875 dB), and the transient took 89 to 101 CPU seconds a corner.

==============  ===========  ===========  ============  ============
parameter       typ_1p20V    slow_1p08V   slow_1p08V    fast_1p32V
                _27C         _0C          _70C          _70C
==============  ===========  ===========  ============  ============
CIN (pF)        300.43       330.37       330.45        270.50
CF (pF)         3.0043       3.3037       3.3045        2.7050
CP (fF)         54.2         53.9         54.6          54.8
A0 (dB)         84.80        85.02        81.42         79.20
FC (kHz)        10.62        8.65         8.72          13.54
RPR (GOhm)      14.20        23.95        18.35         8.20
ISAT (pA)       1.90         1.01         1.64          3.76
CG (fF)         47.2         46.6         47.1          48.0
VOS (mV)        0.78         -1.40        -1.54         0.91
IIMB (pA)       2.08         1.58         1.31          2.05
VMAX (V)        1.137        1.020        1.010         1.243
==============  ===========  ===========  ============  ============

The low corner from RPR and Cf is within 0.5% of the channel's .ac at every corner (3.73
against 3.71 Hz at typ_1p20V_27C, 7.17 against 7.12 Hz at fast_1p32V_70C).

VOS is only as good as the held operating points, which are solved to 3 mV (vntol 1e-2, as in
the low-corner bench). When the imbalance holds were added to the loop deck, which carry
nothing at the operating point, VOS at typ_1p20V_27C moved from 2.24 to 0.78 mV and the held
offset that does not flip from -2.16 to +0.50 mV. VOS sets only the ripple triangle in the model.

The chopped imbalance
---------------------

Without mismatch, the drawn core's channel takes 1.3 to 2.1 pA more into sump than into sumn
once the chopper runs, against a few tenths of a pA in the held operating points. The
transistors' gain transient confirms it: its output drifts up by 0.75 mV/ms over the fit window
at typ_1p20V_27C, where IIMB/Cf predicts 0.69 mV/ms (0.52 against 0.48 mV/ms at
slow_1p08V_0C). Such a current matches the input chopper's charge imbalance of design review
R11 (about 20 aC an edge), and its origin in the layout is not established. At slow_1p08V_0C it
uses 78% of the pseudo-resistors' range of 2 ISAT, which the settled-offset record below takes
into mismatch.

The planted fault
-----------------

``tests/faults/feedback_cap_slip.patch`` draws both feedback capacitors 47.4 um long instead of
44.7 um. The model keeps Cf as one unit of the input array, so only the transistors feel it.
Applied to a copy of the worktree and run with the model bench (commit 6fb7145 at
typ_1p20V_27C, before the imbalance transient joined the loop deck, and 9cc209b at
slow_1p08V_70C): at typ_1p20V_27C the
transistors gave 39.417 dB against the model's 39.910 dB, an error of 0.493 dB; at
slow_1p08V_70C 39.362 against 39.869 dB, 0.507 dB. The row fails at both. A fault run
simulates the row at every corner. With the gain transient at reltol 4e-3, ``signoff sim`` of
the patched copy gave errors of 0.493, 0.508, 0.504 and 0.508 dB at typ_1p20V_27C,
slow_1p08V_70C, fast_1p32V_70C and slow_1p08V_0C, and the fault was caught in the ``.ci/run``
of 083e6e4, its gain transients taking 71 to 82 CPU seconds a corner.

Records outside CI
------------------

Each target runs the model bench again at its corner, so that the parameters are those of the
present netlists, and writes a table under ``build/model/``.

.. list-table::
   :header-rows: 1

   * - target
     - record
   * - ``make model-frequency``
     - the model's gain and phase from 1 Hz to 20 kHz (``MODEL_CORNER``, typ_1p20V_27C)
   * - ``make model-distortion``
     - harmonics 2 to 5 of a 1 kHz tone, inputs up to VMAX over Cin/Cf
   * - ``make settled-offset``
     - the imbalance deck in 10 mismatch samples at typ_1p20V_27C and slow_1p08V_0C
       (``signoff/extra/settled_offset.toml``), then the model for at least a second on each

Frequency and distortion
~~~~~~~~~~~~~~~~~~~~~~~~

Both come from the model bench run of ``make model-frequency`` at typ_1p20V_27C on 2026-12-25
(commit 0266fc7, whose bench is the present one). Its records step failed at 2 Hz, because the
fit refused a record of exactly one period, and the first tables of both targets read the tone
from the raw samples, where the ripple triangle of the 0.8 mV offset moved the 1 kHz gain by
-0.05 to +0.26 dB with the record's start. The records step now fits the chop-period averages,
as the model bench does, and was run again on that bench run at commit 5aa8b2a
(``benches/model_records.py frequency`` and ``distortion``), 37 and 3 CPU seconds. The
frequency points run the model at a 1 us step after five low-corner time constants; the
distortion points at the bench's 100 ns step from 0.3 ms.

==============  =========  ===========
frequency (Hz)  gain (dB)  phase (deg)
==============  =========  ===========
1               30.17      68.4
2               35.57      55.9
5               38.81      25.7
10              39.58      14.0
20              39.85      7.3
50              39.94      2.7
100             39.94      0.9
200             39.94      -0.3
500             39.93      -2.4
1000            39.91      -5.2
2000            39.80      -10.6
5000            39.13      -25.3
10000           37.32      -44.1
20000           33.60      -64.8
==============  =========  ===========

The 1 kHz point reads 39.908 dB against the bench's 39.905 dB, and the droop from 1 to 5 kHz
is 0.78 dB, inside the 0.54 to 1.22 dB of the passband row's transistor runs.

The distortion record takes the input up to VMAX over Cin/Cf, 11.37 mV peak, in shares of it.
THD counts harmonics 2 to 5.

==================  =================  ==========
input peak (mV)     output peak (V)    THD (%)
==================  =================  ==========
0.114               0.0112             0.002
1.14                0.112              0.038
3.41                0.337              0.25
5.68                0.561              0.79
7.96                0.784              2.05
9.09                0.894              3.35
10.23               1.001              5.71
10.80               1.052              7.50
11.37               1.100              9.77
==================  =================  ==========

In the model the distortion comes from the swing limit, a tanh fitted only to the two ends of
the forced operating points, and from the pseudo-resistors' limited range. The real stack
conducts exponentially once its output end rises above its summing-node end, where the model's
tanh saturates, so these figures are a model's reading and not a bound. No transistor run of
distortion was made.

The settled offset
~~~~~~~~~~~~~~~~~~

Design review R9 and R11 ask for the output offset seconds after ready. In the model it is the
imbalance through the limited pseudo-resistors, 2 RPR ISAT atanh(IIMB / (2 ISAT)), reached after
several RPR Cf; past IIMB = 2 ISAT no offset holds and the output runs to a rail. ``make
settled-offset`` ran on 2026-12-25: the model bench at typ_1p20V_27C and slow_1p08V_0C, the
imbalance deck (``benches/imbalance.sp``, the loop deck's chopped transient alone, 170 us) in
10 mismatch samples at typ_1p20V_27C, 250 CPU seconds with two at a time, then the model for
1 s on each sample at a 1 us step (about 4 CPU seconds each). The records step was run again
at commit 16b5378 after two fixes, and it exits non-zero, as it must, because of the
samples below.

Without mismatch, from the model bench's own imbalance:

================  ==========  ============  ====================  ===============
corner            IIMB (pA)   2 ISAT (pA)   model after 1 s (mV)  analytic (mV)
================  ==========  ============  ====================  ===============
typ_1p20V_27C     2.08        3.79          34.8                  33.2
slow_1p08V_0C     1.58        2.03          54.2                  50.4
================  ==========  ============  ====================  ===============

The model's run sits 1.6 to 3.8 mV above the analytic figure, because its ripple triangle
crosses the pseudo-resistors' limited range. The typical row comes from a records step without
samples, written to ``build/model/settled_nominal_typ_1p20V_27C.csv``.

In mismatch at typ_1p20V_27C:

======  ==========  =========================  ==========================================
sample  IIMB (pA)   model after 1 s (mV)       state of the measurement
======  ==========  =========================  ==========================================
1       1.66        26.7                       windows differ (2.09 pA before)
2       1.58        25.2                       windows differ (1.06 pA before)
3       7.93        1086 (rail)                settled (8.17 pA before)
4                                              stopped at 130.16 us, "timestep too small"
5       0.91        14.0                       windows differ (0.48 pA before)
6       0.48        7.2                        windows differ (0.18 pA before)
7       -0.74       -11.3                      windows differ (+0.57 pA before)
8       0.37        5.6                        windows differ (-0.05 pA before)
9       2.74        50.7                       windows differ (2.19 pA before)
10      2.99        58.4                       windows differ (4.04 pA before)
======  ==========  =========================  ==========================================

The IIMB column is the window from 130 to 170 us, and "before" is the one from 90 to 130 us.
Sample 3 is well past the pseudo-resistors' range in both windows, so in that sample an output
reaches its rail within seconds of ready. This is the failing case of R11, in one of nine
samples that ran. The other eight moved by 0.4 to 1.3 pA between windows, so their offsets are
uncertain by tens of mV, and samples 9 and 10 sit within 1 pA of the range. An earlier run of
the deck with windows from 10 to 30 and 30 to 50 us read 11.6 pA in sample 3 and 4.5 to 6.8 pA
in three other samples, so the settling, not the mismatch alone, is in those figures.

With the summing nodes and outputs held, the open first stage of a mismatch sample drives its
outputs hard in each chopper phase, which probably slows the settling. Reading the imbalance
from the drift of the closed loop's output instead (Cf times the slope, plus the offset over
RPR), which matched the held measurement within 8% without mismatch, is the next step.

What was not run
----------------

- No transistor run of distortion, of the frequency response below 10 Hz, or of the settled
  offset seconds after ready: these are the model's alone.
- ISAT comes from the nominal stack at each corner; the stacks' own mismatch enters only
  through the imbalance.
