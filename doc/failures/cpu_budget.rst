CPU budget of the sign-off run with the drawn core
==================================================

The ``.ci/run`` of d670aa1, the first with the extracted core in every bench, the model, the
logic, the flow and four planted faults, used 200.6 CPU minutes (11981 s user, 57 s system)
against the project's budget of 200. The runs' own times, from the run folders, were: function
63.5 minutes for four corners, cmrr 27.5 for ten samples, ripple 16.7 for thirty, settle 15.1 for
three, model 10.6, noise 10.3, powerup 9.0, restart 8.3, gain 8.2, passband 8.1, loops 4.4, 5.0
for the rest, and the faults of the channel 675 s of wall time, most of it the model fault, which
reruns the model bench at four corners.

Cause: the two longest items carried tolerances tighter than their figures need.

- The function deck runs at reltol 1e-4 until ready (the kit flip-flops of the sequencer miss
  chop edges at 1e-3) and at 1e-3 after it. In plain ngspice runs of the deck that
  ``signoff sim`` wrote at slow_1p08V_0C, four at a time with two other runs beside them, the
  first 380 us took 322 to 329 s in each, and the 1.65 ms after it 589 s at 1e-3 and 453 s at
  2e-3 (917 against 782 s for the run). gain_db moved from 39.8965 to 39.8955 dB and settle_mv
  from 0.9077 to 0.9085 mV. A maximum step of 400 ns instead of 200 ns saved another 13 s after
  ready and moved gain_db by 0.012 dB, so it was not adopted.
  The records themselves, read afterwards: the ``signoff sim`` run at reltol 1e-3 against the
  ``.ci/run`` of 083e6e4 at 2e-3, both at slow_1p08V_0C, differ by at most 3.3 uV in the
  differential output averaged over each chop period from 380 us to 2.03 ms (where the tone
  spans -9.3 to +0.4 mV), by at most 0.8 nA in the supply current averaged the same way (19.56
  uA), and not in the output's peak-to-peak after 1.9 ms (3.63 mV in both); the looser run
  kept 26032 points after 380 us against 32043.
- The model bench spends about three quarters of its time in the transistors' gain transient,
  and its fault runs the whole bench again at every corner. That transient ran at the gain
  bench's reltol 2e-3, where the row it serves is judged against 0.3 dB. At slow_1p08V_0C,
  reltol 4e-3 ran it in 75 s against 140 s and moved the transistors' gain from 39.8924 to
  39.8901 dB; reltol 1e-2 stopped with "timestep too small" at 270 us, in the bench buffer of
  ben, as in the note *Transient solver stops on the chopped benches*.

Fix: the function deck loosens to reltol 2e-3 after ready, and the model bench's gain transient
runs at reltol 4e-3. Both were then run at every corner with ``signoff sim`` (figures below), and
the model bench also with the planted feedback capacitor slip applied to a copy of the tree, to
see that it still runs through and still misses its row.

Runs at the four corners after the fix (``signoff sim``, extracted core, 2026-12-25):

- function (reltol 2e-3 after ready), three corners at once with other runs beside them:
  gain_db 39.9044, 39.8587 and 39.8723 dB, settle_mv 1.214, 0.924 and 1.587 mV at
  typ_1p20V_27C, slow_1p08V_70C and fast_1p32V_70C, in 662 to 692 s of wall time each; with the
  run at slow_1p08V_0C above, the figures lie within 0.002 dB and 0.01 mV of the CI run of
  d670aa1 at each corner (39.859 to 39.906 dB, 0.91 to 1.59 mV).
- model (gain transient at reltol 4e-3): gain_error_db 0.0015, 0.0035, 0.0006 and 0.0044 dB at
  typ_1p20V_27C, slow_1p08V_70C, fast_1p32V_70C and slow_1p08V_0C.
- model with the feedback capacitor slip: gain_error_db 0.493, 0.508, 0.504 and 0.508 dB at
  the same corners, each run through and each over the row's 0.3 dB.

The ``.ci/run`` of 083e6e4 on a fresh clone (2026-12-25, four runs at a time) then used 164.3 CPU
minutes (9808 s user, 48 s system) and took 47.6 minutes. Each run's span from its folder's
files: function 11.3 to 12.8 minutes a corner (47.8 for four), model 2.0 to 2.3 a corner (8.7),
and the three faults of the channel 435 s of wall time against 675 s. The other benches'
decks were unchanged, and their spans were 9 to 19% shorter than in the run of d670aa1 (cmrr
25.1 against 27.5 minutes, ripple 14.2 against 16.7, noise 8.3 against 10.3), loops 2% longer:
the host was quicker in this run, within the drift of about 20% noted in *Transient solver
stops on the chopped benches*, so part of the 36 minutes saved is the host's.
