Chopped offset in the model bench's fit window
==============================================

The first cut of the model bench opened reset at 40 us and fitted the 1 kHz gain from 125 us,
85 us after the release, to save CPU time on the transistors' transient. At slow_1p08V_0C the
model's gain came out 0.042 dB under the transistors' (``signoff sim`` of 2026-12-25, extracted
core), while the same parameters with the offset set to zero gave 0.037 dB more, and with the
offset's sign reversed 0.035 dB more than with it as extracted.

Cause: at the release the output's triangle starts from zero, so its average steps and then
settles with the closed loop's time constant (18 us at that corner). After 85 us about 1% of
the step was left, a decaying term at the start of the window that the fit of an offset, a
ramp and the tone partly took as tone.

Fix: reset opens at 20 us and the window starts at 165 us, 145 us after the release, as in the
gain bench. The same parameters then gave 39.885 dB with the offset and 39.887 dB without it,
and the transient is 1.19 ms long against 1.15 ms.
