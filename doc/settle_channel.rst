Channel settling in mismatch
============================

The locked settled row reads the whole-macro function run at the four corners, with no
mismatch (0.04 to 0.23 mV after a +50 mV drift while asleep, function runs of 2026-12-25). The
settle bench measures the same figure on the channel alone in mismatch samples, so that an
offset captured or released by the reset is seen. Its own row, ``settled_channel``, holds the change to at most 100 mV in each of 3
mismatch samples at typ_1p20V_27C.

The bench
---------

``benches/settle.sp`` contains the channel (``spice/channel.sp`` with ``spice/chopota.sp``)
without the sequencer. The supply ramps up from zero in 1 us with every node at zero, since the
channel asleep has no operating point of its own. bias_en, rst and chop come from kit buffers
(sg13g2_buf_2) driven by PWL sources with 0.5 ns edges, chop from the macro decks' own source
(``benches/chop.sp``, rising at 10 us and every 20 us after).

The sequencer's times were taken from its RTL and the macro decks, and checked against the
macro decks' chop source. Enable is placed 5 us before a rising chop edge, as at 25 us in the
macro decks, so every interval from enable is the macro's. Each edge below starts 3 ns after
its chop edge, since the sequencer's outputs lag the clock.

=====================  ====================  ===============  =================
event                  rising chop edge      macro decks      settle bench
                       after enable
=====================  ====================  ===============  =================
enable                                       25 us            5 us (no pin)
bias_en rises          2nd                   50 us            30.003 us
rst falls              14th                  290 us           270.003 us
ready rises            18th                  370 us           350.003 us (no pin)
end of the window      enable + 2 ms         2.025 ms         2.005 ms
=====================  ====================  ===============  =================

The electrode on inp steps by -50 mV between 1.5 and 4 us, while the channel sleeps, through
its 10 kOhm and 8.2 nF, so the step reaches the pin before the bias comes up. A constant source
would sit across the electrode's capacitor at the operating point and never reach the pin.

The figure is the magnitude of the change between the differential output averaged over the
first whole chop period from ready (370 to 390 us) and over the last one ending by the end of
the window (1970 to 1990 us). The post line gives ready and the end time, and the subcommand
fails unless the record covers both.

The run is at reltol 1e-3 and trtol 7 up to ready, and at reltol 2e-3 and trtol 5 after it. At
trtol 7 after ready two of the three samples stopped (failure note *Solver stops on the settle
bench*).

Results
-------

Schematic, ``signoff sim signoff/sibchopamp.toml settle --corner typ_1p20V_27C --samples 3
-j 2`` on 2026-12-25. CPU seconds are those of each ngspice process, read from the process
table every 2 s while the run went on.

==========  ====================  =========  ===========  ==============  ==============
sample      settled change (mV)   CPU (s)    offset (mV)  slope (mV/ms)   ripple (mVpp)
==========  ====================  =========  ===========  ==============  ==============
1           1.87                  229        3.9          -1.17           81
2           0.071                 224        19.0         +0.04           255
3           1.98                  215        -2.4         +1.25           34
==========  ====================  =========  ===========  ==============  ==============

Every sample meets the row with a wide margin. The CPU budget of the row is 240 s a sample,
so its margin of 5 to 10% is less than this machine's drift of about 20% with its host's load. The same deck without mismatch gave 0.0004 mV
(168 CPU seconds, with trtol 7 after ready). The offset is the period average at ready, the
slope is a straight-line fit of the period averages from 420 us to 2 ms, and the ripple is the
output's peak-to-peak in the last 100 us. In an earlier run with trtol 7 after ready, sample 1
read 2.21 mV against 1.87 mV here, so a few tenths of a mV of the figure is numerical.

The waveforms
-------------

The output waveforms of the three samples were read around the release of reset and at the end
of the window.

- While reset is closed the differential output sits within 2.4 mV of zero (-2.2, 2.3 and
  0.3 mV in samples 1 to 3).
- At the release it moves to the sample's offset (3.9, 19.0 and -2.4 mV) with a time constant
  of 11 to 15 us, so it has settled well before ready, 80 us later. That time constant fits
  the closed loop's upper corner near 10 kHz.
- After that the output drifts slowly and nearly linearly: by -1.17 and +1.25 mV/ms in samples
  1 and 3, whose fits to an exponential give time constants of 80 and 57 ms, and by 0.04 mV/ms
  in sample 2. That drift is most of the settled figure.
- A plain ngspice run of sample 1 with the summing nodes saved (the same deck as ``signoff
  sim`` wrote, 205 CPU seconds, the same 1.87 mV) shows both summing nodes at vcmb while
  reset is closed, 0.17 mV under it from 60 us after the release on, and within 4 uV of each
  other, all steady to a few uV over the window. So the loop holds them, and the drift comes
  from charge building up on Cf: 1.17 mV/ms on 3 pF is a difference of about 3.5 pA between
  the currents into the two summing nodes (the pair's gate current, the compensating devices
  and the switches, each with its mismatch), which the pseudo-resistors take over with their
  time constant of tens of ms. This reading of the cause is ours; the currents were not
  measured one by one.
- The chopper ripple is that of the ripple bench's same sample: sample 2, the worst of the
  ripple row, has 255 mVpp here against 259 mVpp there.

Ten samples
-----------

``make settle-mismatch JOBS=4`` (``signoff/extra/settle_mismatch.toml``, the same bench in 10
samples at typ_1p20V_27C, fixed seeds) was run once on 2026-12-25, schematic. Samples 1 to 3
repeat the figures above.

==========  ====================
sample      settled change (mV)
==========  ====================
1           1.868
2           0.071
3           1.984
4           1.946
5           2.062
6           0.288
7           0.026
8           1.299
9           1.203
10          stopped
==========  ====================

Sample 10 stopped with "timestep too small" at 0.16 us, in the supply ramp, at the rst
buffer, so it has no figure and the run's row reads "not measured". That stop is in the
bench's start from zero, not in the settling, and is not mended yet. The nine samples that
ran meet the 100 mV of the row by a factor of 48 or more.

What was not run
----------------

- Only typ_1p20V_27C. The slow and fast corners have not been run in mismatch on this
  bench.
- The bench has no sequencer, so ready is not measured here. The whole-macro function run
  checks that ready rises on the 18th rising chop edge.
- The summing nodes were saved in one sample only, and the currents into them were not
  measured one by one.
