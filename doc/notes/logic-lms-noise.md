# Calibration at g*K = 1.5

With the target lowered from g*K = 2.11 to 1.5 and the first gain taken from the band search (off by ×0.58 to ×1.75 with the TDC step), calibrations over the survey's 162 cold starts failed in up to 42 cases, most with g within 20% of its ideal value. They failed on the update count, not at a rail.

Causes and fixes, in `rtl/zintap_lms.sv`:

- A step started at the first sample of code 4, often while the loop still crossed the centre with a frequency error. During the 24 cycles of hold the phase drifted out of range, and the overflow was read as a step too large. A step now needs 4 samples in a row at code 4, and an overflow only at the end of the step back voids the update instead of lowering g.
- Each step moved the phase 3.5 codes, exactly to the end of the range, so a phase parked half a code off centre left the range on target. The step is now 3 codes each way (g·85/256 LSB for 6 cycles), and the sum is compared with 6.
- With a step of 2 to 3 codes the quantisation of the four counts gives errors of up to 2 codes in the sum, so the last decisions were noise. At the smallest step (k = 4) each decision now takes the sum of two updates, one of each order.
- The adaptive step from the start (k down to 2 after two updates the same way) is kept only until the first change of direction; allowing it later made k wander and failed more cases.

The bench's 54 spread cases end with g between 0.93 and 1.11 of its ideal value, and the survey's calibrations take 268 cycles on average, against 300 in the plan's budget.

Still open: the survey run at seven target positions (0 to 0.9 of a band, 378 starts) has 3 calibrations that fail, at TDC step 21 ps, N = 10 and 11. The first gain is then about half the ideal one (g*K near 0.8), the loop parks its phase one or two codes off centre, every wait for 4 centre samples in a row times out, and the LMS runs out of updates without a step. Accepting 2 samples after a first time-out calibrated those cases but failed 2 of the bench's spread cases on g accuracy (1.33 and 0.74 of ideal), so it was not kept.

Run: `bash bench/logic/run.sh` (RTL, bench plant, no corner), cases spread.*, and `tb_loop RUN_DIR survey`, the wider sweep from a copy of `tb_loop.cpp` with seven target positions.
