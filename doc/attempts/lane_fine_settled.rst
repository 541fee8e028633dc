The lane's settled fine code: attempts
======================================

Row of the project's own: ``lane_fine_settled``, the lane bench's ``fine_error_lsb``, the mean
fine code of the transistor lane's loop over the compared words less the code that the
training found on the model, within 1 LSB at every corner (design review A2). The lane starts
its integrator from the training's code, so the row bounds the frequency error between the
model's ring and the lane's at each corner.

1. Training on a table of 32 bands at mid fine and a five-code fit (each run timing one period
   1.5 ns after its start), the lane through the acquisition gear, the mean read from update 36
   on (CI run of 2026-12-21 on commit 433fe35, the earlier clock path, transistors): 152.7
   against 153 at tt, 128.8 against 128 at ss, 109.4 against 108 at ff. Missed at ff by 0.4 LSB.
2. The same method on the second clock path (four-high headers, wider converters; CI run of
   2026-12-21 on commit cce04dc): 141.6 against 146 at tt, 133.6 against 132 at ss, 103.4
   against 105 at ff. The training's runs timed this ring while it was still 0.01-0.08 % off
   its settled frequency, and the export scaled the band table's separate mid-fine run by the
   fit's shape (Design failures, Clock path).
3. The training's fit codes stepped in one run from a 3 ns start, each timed two periods after
   its step, the fit band's entry taken from the fit line; the lane released at the tracking
   gains and its mean read over the compared words (CI run of 2026-12-21 on commit 3273698):
   141.67 against training's integrator of 143 at tt (-1.33), 133.45 against 131 at ss (+2.45),
   103.30 against 105 at ff (-1.70). Against the model ring's 1.6 GHz code (142.45, 130.85,
   104.11), about which training's loop moves its fine pins, the same runs read -0.78, +2.61 and
   -0.81 LSB (the lane's measurement of the next commit on the CI run's raw files; it compares
   with that code since). Met at tt and ff, missed at ss.

Best figure: attempt 3, met at tt and ff; no attempt meets 1 LSB at every corner.

What the third attempt leaves, from the same CI run's model benches (schematic block runs, RTL on
the model):

* The model's ring. The fit puts 1.6 GHz at 142.45, 130.85 and 104.11 at tt, ss and ff, with
  worst residuals of 0.043-0.059 LSB. The lane's ring runs 1.6 GHz near 141.6, 133.6 and 103.3
  (the tracking runs above and the acquisition runs of Acquisition on transistors), so the two
  rings differ by about -0.8, +2.7 and -0.8 LSB (0.03-0.11 % of f). The training's deck loads
  each converter with capacitors for the sampler's clock pin (0.9 fF, measured at tt) and a kit
  inverter's input, while the lane carries the real samplers and lw_ckdist; at ss the lane's ring
  runs slower than the model's and at tt and ff faster, which a single load error would not
  give. The dco bench's nominal run of the whole clock path (real samplers and lw_ckdist, 2 ps
  steps, the same CI run) gives 1600.98, 1600.25 and 1601.77 MHz at fine 144, 132 and 104,
  against about 1601.0, 1600.6 and 1599.9 MHz on the training's line: the converters' real loads
  account for at most about 0.7 LSB of the ss difference, and the step size differs between the
  two runs. Not resolved.
* The harness's integrator. At lock it sits 0.15-0.7 LSB above the fit's own 1.6 GHz code (143.00
  against 142.45 at tt, 131.00 against 130.85 at ss, 104.81 against 104.11 at ff), on the same
  side at 0 and +-100 ppm, and it stays there: read every 50 refclk cycles over 20 us more of
  tracking on the CI run's exports its mean was 142.94, 131.06 and 104.84 (a diagnostic copy of
  the harness, not committed). The fine pins are the integrator plus Kp times the vote, so the
  votes lean by about a quarter towards DN while the phase stands still. The lane starts from
  the integrator, as the chip would, and its settled code is compared with the model ring's
  1.6 GHz code.
* The lane's mean includes the start of its pull-in at Ki 1/16 LSB: at ss the phase drifts by
  -0.062 UI over the compared words.

On the 9-bit ring
-----------------

The clean-clone CI run of 2026-12-22 on commit 132c56d (the 9-bit fine DAC at the same LSB and
the ring's kick with its dummies; transistors with the RTL loop) read a settled fine code of
245.75 against the model ring's 246.57 at tt (-0.82 LSB), 284.56 against 285.41 at ss (-0.85 LSB)
and 259.03 against 259.89 at ff (-0.85 LSB), so the row is met at every corner in that run. The
ss difference of +2.61 LSB on the 8-bit ring did not appear on the 9-bit one (band 23 in both,
the fine code near 286 rather than 133). Its cause on the 8-bit ring was not found, so the row is
watched in later runs rather than taken as understood.
