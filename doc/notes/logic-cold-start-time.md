# Cold start over 20 µs

The cold start took 20.8 µs on the logic bench's nominal plant and up to 26.6 µs over its spread (TDC step 7 ps, DCO gain ×1.35, N = 10), against the specification's 20 µs. The band search ran 9 steps of 39 cycles (7 µs) and the calibration about 10.5 µs from g = 1.0, and the bench accepted 40 µs (Design review of the plan, Review of the first loop, L6).

Changes:

- Four band steps of 36 cycles (2.9 µs) at fine 16, then acquisition from fine 32. The fine search and the check at fine 56 are gone.
- While the TDC overflows, the integral slews a fixed 1/4 fine LSB a cycle whatever g is (see `logic-acquisition-slips.md`).
- The calibration starts from g estimated from the count difference of the first two search steps, and takes a larger step until its first change of direction (see `logic-lms-noise.md`).
- The bench plant takes the plan's fine step of 1.5 MHz (40 ps a cycle at 750 MHz) instead of 0.95 MHz, and the spread cases fail beyond 20 µs.

After the changes the bench's 54 spread cases lock in 10.1 to 18.2 µs (median 14.4 µs), and the survey's 162 cold starts at a median of 14.5 µs, with two over 20 µs (20.3 and 20.8 µs). Acquisition takes 196 cycles on average against 75 in the plan's budget, and calibration 268 against 300, so the 15 µs aim is met at the median but not at the worst corner.

Run: `bash bench/logic/run.sh` (RTL, bench plant, no corner), cases spread.*, and `tb_loop RUN_DIR survey`.
