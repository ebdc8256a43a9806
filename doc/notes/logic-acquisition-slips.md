# Acquisition with a fixed slew

With the band search cut to four steps, acquisition starts up to half a band (about 16 fine LSB) from the target. With a fixed slew of 1/4 LSB a cycle and a proportional step bounded to 1/8 LSB, the loop behaves as a bang-bang loop whose frequency swings as far past the target on one side as on the other between crossings of zero phase. The bounded proportional step damps that swing by about 0.25 LSB a crossing, and two cycles of latency add more than that, so it does not settle by itself.

The attempts below were measured on the bench's survey of 162 cold starts (TDC step 7, 12 and 21 ps, DCO gain ×0.7, 1 and 1.35, N = 10 to 15, target 0.1, 0.4 or 0.7 of a band above fine 16), each with the number that did not lock within 100 µs:

- At each reversal the integral goes halfway back to its value at the last reversal, and the slew halves. This holds for a free swing that starts at zero phase, but a swing that slipped a whole period is not symmetric, because the tri-state PFD reads the phase as small again after the slip: 62 of 162.
- A slip, where up or dn goes away with the sign kept, restarts the swing: 42. A reversal right after a sample with up or dn needs a second sample (see `logic-acquisition-limit-cycle.md`), others count at once: 25.
- The same signature also marks the phase turning back inside half a period. The start is now taken from it only when the next crossing of half a period is outwards, or when at the reversal it lies nearer the last start than the integral now. After a halving the next swing starts at its turning point, so that reversal moves the integral a quarter of the way back: 22.
- Only the high gear steps down on alternating signs, and the overflow count restarts at a step down: 15.
- The calibration fixes of `logic-lms-noise.md`, settling counted in the low gear only, a slew back to 1/4 LSB whenever the phase crosses half a period outwards, and an acquisition time-out of 511 cycles rather than 255: 1 of 162 (a calibration that ran out of its 16 updates at TDC 7 ps, DCO ×1.35, N = 14), and 1 more over 20 µs. With 24 updates, as before, every start locks, and 2 take more than 20 µs (20.3 and 20.8 µs).

Acquisition now takes 196 cycles on average over the survey, against 75 in the plan's budget, and the cold start 14.5 µs at the median and 17.1 µs at the 90th percentile.

Run: `bash bench/logic/run.sh` (RTL, bench plant, no corner) builds `tb_loop`, then `tb_loop RUN_DIR survey`.
