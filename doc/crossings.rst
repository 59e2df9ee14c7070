Corner crossings
================

The locked corners pair slow transistors with slow passives on the low supply and fast with
fast on the high supply. The crossings below pair them otherwise, to find a block that relies on
process and supply moving together. They run outside CI with ``make crossings``
(``signoff/extra/crossings.toml``, each block's shortest bench), on the schematic, once on
2026-12-24 (``signoff sim`` run in ``build/signoff/crossings``). None is a sign-off.

Cases
-----

=================  =========  ======  =====  ===========  =======================================
case               MOS        vdd     temp   res, cap     aimed at
=================  =========  ======  =====  ===========  =======================================
ss_1p08V_0C        mos_ss     1.08 V  0 C    typical      headroom: vcm, the tail, the switches
ff_1p08V_70C       mos_ff     1.08 V  70 C   typical      leakage on the low supply, the CMFBs
ss_bcs_1p08V_0C    mos_ss     1.08 V  0 C    bcs          slow devices against a low rppd and Cf
ff_wcs_1p32V_70C   mos_ff     1.32 V  70 C   wcs          fast leaky devices against a high rppd
=================  =========  ======  =====  ===========  =======================================

Figures
-------

Block: bias (bias_start bench, bias alone from every node at zero).

=================  ==========  =======  ========  ===========  ===========
case               start (us)  Ib (uA)  vcm (V)   active (uA)  asleep (nA)
=================  ==========  =======  ========  ===========  ===========
ss_1p08V_0C        0.62        0.93     0.401     4.26         0.08
ff_1p08V_70C       0.68        1.21     0.441     5.73         5.99
ss_bcs_1p08V_0C    0.58        1.06     0.389     4.86         0.07
ff_wcs_1p32V_70C   0.75        1.09     0.686     5.22         6.84
=================  ==========  =======  ========  ===========  ===========

Block: clkgen (clkgen bench). Own rows: dead times at least 20 ns, output delay at least 50 ns,
skew at most 2 ns. The clock generator has no passives, so ss_bcs_1p08V_0C repeats
ss_1p08V_0C.

=================  ============  =============  ==============  =========  ===========
case               dead in (ns)  dead out (ns)  out delay (ns)  skew (ns)  asleep (nA)
=================  ============  =============  ==============  =========  ===========
ss_1p08V_0C        58.9          58.4           122.6           0.4        0.05
ff_1p08V_70C       58.1          57.8           122.7           0.3        7.44
ss_bcs_1p08V_0C    58.9          58.4           122.6           0.4        0.05
ff_wcs_1p32V_70C   48.5          48.2           102.6           0.2        9.48
=================  ============  =============  ==============  =========  ===========

Blocks: chopper, pseudores, cin_array, chopota, cmfb_fc, ota_out, cmfb_out, in the channel
(low_corner and loops benches at the channel's own operating point, gain bench chopped). Limits:
low corner at most 10 Hz, phase margins at least 45 deg, tail margin at least 50 mV, gain 39.5
to 40.5 dB.

=================  ========  ==========  =======  =======  ======  =========  ===========  ========
case               low (Hz)  upper (Hz)  main PM  out PM   fc PM   sum DC     tail margin  gain
                                         (deg)    (deg)    (deg)   (mV)       (mV)         (dB)
=================  ========  ==========  =======  =======  ======  =========  ===========  ========
ss_1p08V_0C        1.09      9042        100.4    110.3    155.2   29.2       55.0         39.90
ff_1p08V_70C       3.86      9318        101.3    106.1    135.2   44.1       75.6         39.84
ss_bcs_1p08V_0C    1.29      10815       101.5    111.0    172.0   28.9       57.3         39.91
ff_wcs_1p32V_70C   3.66      8080        100.6    105.7    131.8   -5.6       123.7        39.83
=================  ========  ==========  =======  =======  ======  =========  ===========  ========

Blocks: sequencer and seqpower (restart bench: wake, sleep for 2 us, wake again). Own rows:
ready 350 us after the first enable and 348 us after the second, the 18th rising chop edge each
time. No passives, so ss_bcs_1p08V_0C repeats ss_1p08V_0C.

=================  ==========  ============  ==================  ===============
case               ready (us)  again (us)    lowest rail (V)     rail droop (mV)
=================  ==========  ============  ==================  ===============
ss_1p08V_0C        350         348           0.988               92
ff_1p08V_70C       350         348           0.977               103
ss_bcs_1p08V_0C    350         348           0.988               92
ff_wcs_1p32V_70C   350         348           1.188               132
=================  ==========  ============  ==================  ===============

Reading
-------

Every figure holds its limit in every case; nothing was mended for the crossings. Points read
from the figures:

- ff_1p08V_70C puts the summing nodes highest above the outputs, 44 mV: fast leaky devices with
  vcm held low by the low supply. The tail still keeps 76 mV.
- ff_wcs_1p32V_70C puts them 5.6 mV below the outputs: the pseudo-resistor replica, fed from
  the bias, passes more there than the leakage needs. Its low corner stays at 3.7 Hz.
- The lowest tail margin, 55 mV at ss_1p08V_0C, is within 2 mV of the locked slow_1p08V_0C
  (53.5 mV in the loops bench), so the slow passives do not set it.
- The sequencer's rail droops by up to 132 mV under its own switching through the header
  (ff_wcs_1p32V_70C), and ready still comes on the counted edge.

Not run in the crossings: the macro decks (startup, function, power), passband, ripple, noise
and cmrr, whose blocks are all covered above by a shorter bench.

Second run
----------

``make crossings JOBS=8`` was run again on 2026-12-25, schematic, after the bias block's loop
ports, the supply detector in seqpower and the breakpoint combs came in, with the powerup bench
added to the target.

- low_corner read 1.11, 3.87, 1.30 and 3.68 Hz and gain 39.90, 39.84, 39.93 and 39.83 dB in
  the four cases (first run: 1.09, 3.86, 1.29, 3.66 Hz and 39.90, 39.84, 39.91, 39.83 dB), and
  restart gave 350 and 348 us in every case. bias_start and clkgen ran in every case and were
  not compared with the first run figure by figure.
- loops gave main, output CMFB and folded-cascode margins of 100.4 to 101.5, 106.1 to 111.0
  and 135.2 to 171.9 deg, vcmb_pm of 73.5 to 78.4 deg and vpr_pm of 74.7 to 78.4 deg in
  three cases. At ff_wcs_1p32V_70C it found no operating point ("Transient op failed"), where
  the first run had solved; the operating point of the loops bench with the bias loops broken
  at the new ports has not been made to solve there yet.
- powerup released the sequencer at 0.940 V (ss_1p08V_0C), 0.608 V (ff_1p08V_70C) and
  0.977 V (ss_bcs_1p08V_0C), with ready on the 18th edge each time. The last is above the own
  row's 0.95 V: slow devices with low resistors raise both thresholds of the detector, and it
  then releases 100 mV under the lowest supply.
- powerup at ff_wcs_1p32V_70C stopped with "timestep too small" at 2.07 us. With its
  waveforms saved (the same deck with the breakpoint comb from 0.5 us, so that it ran), the
  detector's output is not yet defined below about 0.35 V of supply there: supply_low lags
  the ramp through 6 MOhm and the resistor's own capacitance, the header conducts, and the cut
  rail rises to 0.31 V at 2.45 us before the detector turns it off again at 2.9 us. The
  sequencer is released properly later, at 0.588 V, with ready on the 18th edge. At the locked
  fast_1p32V_70C, with low resistors, the cut rail stays under 2 mV until the release.

These three cases are listed in ``signoff/pending`` (crossing_loops_ff_wcs,
crossing_powerup_ff_wcs, crossing_powerup_ss_bcs).

Loops with the drawn core
-------------------------

With the extracted core in every bench, the loops bench lost phase 1's operating point at the
locked typ_1p20V_27C as well (every node at NaN from the first step). It now carries the same
1e15 Ohm shunt at every node as the noise bench, and then solved at all four locked corners.
``signoff sim signoff/extra/crossings.toml loops --corner ff_wcs_1p32V_70C`` on 2026-12-25,
extracted core, then solved too: main, output CMFB and folded-cascode margins of 100.6, 104.5
and 137.6 deg, vcmb_pm 69.5 deg, vpr_pm 74.3 deg and a tail margin of 116.4 mV. The other
cases were not run again with the drawn core, so crossing_loops_ff_wcs is off the pending list
and the two powerup cases stay on it.
