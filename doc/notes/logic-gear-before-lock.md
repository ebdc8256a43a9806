# Logic: high gear before the first lock

Before the first lock the loss of lock fired at 12 of the last 16 samples overflowing, and the high gear waited for 12 overflows in a row. Because the history counts a sample on the next cycle, the high gear taken on the twelfth overflow acted for one or two samples before the loss sent the sequencer to ACQUIRE, so it was no recovery path. A phase that needed it always cost a loss and a reacquisition.

## Choice

We kept the wait of 12 and moved the loss before the first lock to 14 of 16. Dropping the wait instead (high gear after 8 overflows throughout, loss at 12) fails release_early_ff_late50 and release_early_ff_late60: the high gear taken after 8 throws the preset's phase past the other end of the range, which is why the wait exists. After the first lock the loss stays at 8 of 16.

## Case

preset_far.ff_late80 starts in tracking at ff (50.8 ps a fine LSB, TDC step 9.9 ps) with the feedback 80 ps late, g at its target, and logs gear and state at every sample in its trace. The low gear pulls the phase from 82 to 43 ps in 12 samples, and the high gear follows.

| Loss before the first lock | High gear in TRACK | Phase in range | Lock after release (cycles) |
|---|---|---|---|
| 12 of 16 | 2 samples, then loss at 43 ps | after the reacquisition | 244 |
| 14 of 16 | from the twelfth overflow | 2 samples after the high gear, no loss | 231 |
| no wait, 12 of 16 | from the eighth overflow | after a loss | 131, but two release_early_ff cases fail |

With 14 of 16 the high gear overshoots to -82 ps and rings, and the low gear afterwards drifts out to -44 ps, so a loss and a reacquisition still follow about 45 cycles later. Lock still comes within 500 cycles, which the case checks together with the recovery.

Runs: `RUN_TAG=p9b bash bench/logic/run.sh` (14 of 16), and the same bench in copies with 12 of 16 and with the wait tied off (RTL, the bench's own plant).

With the two-stage filter and the LMS target of 1.41, the high gear brings the phase into range 3 samples after it is taken, and lock follows 171 cycles after the release.
