Start-up in mismatch
====================

The startup bench (whole macro from enable, electrode at -50 mV, ready and the settled change
of the differential output from ready to 2 ms after enable) in 10 mismatch samples at
typ_1p20V_27C, outside CI: ``make startup-mismatch`` (``signoff/extra/startup_mismatch.toml``,
fixed seeds). Run once on 2026-12-24 on the schematic, 143 CPU minutes on 3 cores.

==========  ==========  ==========================
sample      ready (us)  settled change (mV)
==========  ==========  ==========================
1 to 10     345 each    1.3 to 100.3, sigma 30
==========  ==========  ==========================

Ready rises on the counted chop edge in every sample. The settled change meets the settled
row's 100 mV in nine samples and misses it in sample 7, at 100.3 mV. Without mismatch, at the
four locked corners, it is at most 0.004 mV.

What sample 7 shows (chop-period averages of the differential output, read from its record):
the output is at -0.357 V when ready rises at 370 us and moves to -0.257 V at 2 ms, slowing as
it goes. Samples 1 and 2 move by under 4 mV. The output offset at ready is the first stage's
residual offset, chopper charge injection included, times the noise gain of about 100; what
moves it afterwards at tens of V/s, some 190 pA into Cf, is not yet found. The pseudo-resistors
pass at most a few pA, so they do not. In the cmrr bench's 10 samples, likewise, the samples
with the largest output offsets have the largest common-mode gain.

The miss stands in ``signoff/pending`` (startup_mismatch_settled) until its cause is found.
