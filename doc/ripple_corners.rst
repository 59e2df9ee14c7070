Ripple in mismatch at the locked corners
========================================

The locked ripple row judges 30 mismatch samples at typ_1p20V_27C alone. To see whether a
sample that is close to the limit there gets worse at another corner, we ran the ripple bench
(the channel with no input, differential output ripple at 50 kHz from 100 to 200 us) in the
same 30 samples at each of the four locked corners. The run is outside CI and is not a
sign-off.

It was run once on 2026-12-25, on the schematic, as ``make ripple-corners JOBS=1`` (that is
``signoff sim signoff/extra/ripple_corners.toml ripple -j 1``, fixed seeds). The figures are
copied from each run's ``post.log``. The whole run took 51 minutes on one core (3058 CPU
seconds), 22 to 26 CPU seconds a sample on average and at most 33.

Worst samples
-------------

================  =============  ===================  ============  ===================
corner            worst sample   ripple (mVpp)        samples run   least (mVpp)
================  =============  ===================  ============  ===================
typ_1p20V_27C     2              259.1                30 of 30      4.8 (sample 16)
slow_1p08V_0C     2              214.6                28 of 30      1.6 (sample 16)
slow_1p08V_70C    2              218.4                28 of 30      5.6 (sample 5)
fast_1p32V_70C    2              315.9                30 of 30      8.7 (sample 5)
================  =============  ===================  ============  ===================

Sample 2 is the worst at every corner. At fast_1p32V_70C it reads 315.9 mVpp, 22% above its
typical figure and 21% under the row's 400 mVpp. The samples keep their order from corner to
corner: the five worst at typical (2, 15, 10, 4, 17) are the five worst of the samples that
ran at every corner, and the fast corner raises each of them by 16 to 24%, while the slow
corners lower them by 13 to 18%. This agrees with the ripple's cause (the first stage's chopped offset integrated on the
Miller capacitors, failure note *Ripple over its limit with mismatch*).

================  ===============  ===============  ===============  ===============
sample            typ_1p20V_27C    slow_1p08V_0C    slow_1p08V_70C   fast_1p32V_70C
================  ===============  ===============  ===============  ===============
2                 259.1            214.6            218.4            315.9
15                202.9            167.7            175.3            251.2
10                200.7            172.5            165.5            234.1
4                 163.0            136.9            141.5            200.9
17                148.8            126.7            124.4            172.6
================  ===============  ===============  ===============  ===============

What did not run
----------------

Four of the 120 runs stopped and gave no figure, so the configuration's row reads "not
measured":

===============  ======  ==================================================  ==============
corner           sample  stop                                                at typical
===============  ======  ==================================================  ==============
slow_1p08V_0C    9       "timestep too small" at 140.127 us                  92.3 mVpp
slow_1p08V_0C    30      no operating point ("Transient op failed")          69.5 mVpp
slow_1p08V_70C   8       "timestep too small" at 10.224 us                   124.2 mVpp
slow_1p08V_70C   27      "timestep too small" at 180.153 us                  84.7 mVpp
===============  ======  ==================================================  ==============

The three transient stops fall 127 to 224 ns after a chop edge, as on the other channel decks
(*Transient solver stops on the chopped benches*). None of these four samples is among the
worst at typical, and every sample above 30 mVpp at typical that ran reads 6 to 21% lower at
both slow corners, so the worst sample at those corners is very likely sample 2. That is an
inference, not a measurement.

Diagnostic plain ngspice runs of the decks that ``signoff sim`` wrote, with trtol 5 in place of
the deck's trtol 7 (not the bench as built, so not figures of the row): slow_1p08V_70C samples
8 and 27 ran and read 105.7 and 73.9 mVpp, and slow_1p08V_0C sample 9 read 85.9 mVpp, all far
under sample 2. Sample 30 at
slow_1p08V_0C still had no operating point. A start from a supply ramp with every node at
zero, as the macro decks do, stopped at 0.33 us in two trials. The ripple bench has to be
mended before this run can give a figure at the slow corners. Its operating point at
slow_1p08V_0C matters most, since the locked row's deck is the same.
