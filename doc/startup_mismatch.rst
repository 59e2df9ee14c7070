Start-up in mismatch
====================

This note keeps the runs of the startup bench of the second cut. That bench and its make
target are gone: its -50 mV was a constant source, which the operating point put across the
electrode's 8.2 nF, so the drift never reached the pins (design review R27). The settled
figures below therefore come from the mismatch of the circuit alone, with the inputs at
zero. The channel settling bench, with the drift applied while asleep, replaces it
(``settle_channel.rst``).

The startup bench (whole macro from enable, electrode at -50 mV, ready and the settled change
of the differential output from ready to 2 ms after enable) in 10 mismatch samples at
typ_1p20V_27C, outside CI: ``make startup-mismatch`` (``signoff/extra/startup_mismatch.toml``,
fixed seeds). Run twice on 2026-12-24 on the schematic: first with the reset of the first
cut, then with the reset fixed as described in ``failures/reset_captured_offset.rst`` (``make
startup-mismatch JOBS=8``). The figures are copied from each run's ``post.log`` files.

==========  ==========  ======================  ======================
sample      ready (us)  settled change (mV),    settled change (mV),
                        first reset             reset fixed
==========  ==========  ======================  ======================
1           345         3.43                    3.50
2           345         1.32                    1.24
3           345         3.77                    0.88
4           345         16.82                   1.21
5           345         1.46                    2.42
6           345         7.85                    0.82
7           345         100.28                  1.51
8           345         22.61                   1.18
9           345         2.00                    0.75
10          345         19.33                   0.42
==========  ==========  ======================  ======================

Ready rises on the counted chop edge in every sample of both runs. With the first reset the
settled change met the settled row's 100 mV in nine samples and missed it in sample 7, at
100.3 mV; with the reset fixed it is 0.42 to 3.50 mV in all ten. Without mismatch, at the four
locked corners, it is at most 0.004 mV (CI run in the README).

What sample 7 showed with the first reset, read from its waveforms in a plain ngspice run of
the same deck with more nodes saved: the summing nodes carried the input pair's offset as a
+-4.4 mV square wave while reset was closed, the outputs moved to -0.357 V within 60 us of the
release, and then relaxed through the pseudo-resistors. The cause and the fix are in
``failures/reset_captured_offset.rst``.
