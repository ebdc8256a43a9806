# Model agreement taken from each loop's own lock point

The transistor loop settles where its own TDC balances. In the locked three-bit run at tt (`RUN_TAG=x2`) that is about 39.5 ps after the aligned edges (mean of cycles 40 to 49), so the bench's 50 ps step moved it only about 10 ps from its lock point. The model, with the TDC bench's thresholds, balances near -12 ps and saw a step of about 60 ps from its own. The comparison then took both errors as printed, and the figure (98% in that run) measured the difference of the two lock points more than the loops' responses (`loop-tdc-offset.md`).

The comparison in `bench/loop/agreement.sh` now works from each loop's own lock point:
- The transistors' lock point is the mean error of the last 10 cycles of `loop.txt.cycles.csv`, which needs at least 30 cycles.
- The model's lock point is the mean error of cycles 70 to 79 of a first model run with the bench's step.
- The model is run again with the step moved so that it starts as far from its lock point as the transistors started from theirs (late + model lock - transistor lock).
- Both errors are taken from their lock points before the 8-cycle averages, and the figure is a share of the step applied from the transistors' lock point (late less that lock point), not of the bench's 50 ps. A run whose lock point lies at or after the step fails the comparison.

A loop that has not settled by the end of the run has no lock point in this sense, and its figure means little. The locked-run condition of the loop bench (lock flag, codes within ±1 over the last 10 cycles) covers that.

On the test case (`tests/cases/model/agreement`, behavioural loop) with the two-stage filter the lock points are -5.27 ps (bench) and -5.05 ps (model), the step applied is 55.27 ps, and the peak difference of 12.24 ps at cycle 10 gives 22.15%.

Run: `bash tests/cases/model/agreement_test.sh`.
