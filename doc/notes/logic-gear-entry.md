# Logic: high gear not entered after a long run of overflows

The filter's overflow run was widened to four bits and saturates at 15, but the high gear was still entered only when the run equalled 7 (11 in TRACK before the first lock). With the old three-bit count the run stuck at 7, so the entry was retried on every overflow after the eighth. With four bits it was tried once per run, and two cases left the loop in the low gear while every sample overflowed.

- A sign reversal on the eighth overflow, within the alternation window of the reversal that began the run. The entry is refused on that sample, and on the next the run is already 8.
- A loss before the first lock whose last run is 8 to 11 long. S_ACQUIRE is entered from S_TRACK without a filter load, so the run is not cleared, and the threshold drops to 7 with the run already past it.

The loop then pulls in at the low gear's rate, up to the acquisition time-out of 511 cycles.

## Fix

The run is compared with `>=` against the active threshold, so the next overflow after a refused or missed entry takes the high gear. When the wait of 12 starts (TRACK entered before lock), the run is cleared, so that a run counted against 8 does not cut that wait short. When the wait ends the run is kept, because a run already past 8 as acquisition starts needs the high gear at once.

## Cases

Two logic bench cases force the TDC code and hold up and dn low, from a preset in tracking at the centre code.

| Case | Stimulus | Before the fix | After |
|---|---|---|---|
| gear_entry.reversal_on_eighth_overflow | locked, one sample at count 3, seven at 8, then count 0 | no high gear | gear 2, 2 samples after the reversal |
| gear_entry.loss_before_first_lock | before lock, four overflows, one sample in range, then overflows until the loss | no high gear | gear 2 on the first sample of ACQUIRE |

Runs: `RUN_TAG=p1 bash bench/logic/run.sh` on the changed filter, and the same bench on the unchanged filter (RTL, the bench's own plant). The release_early_* cases pass unchanged (lock 26 to 37 cycles after release), and the 378-start survey (`tb_loop RUN_DIR survey`) gives the same result as before the fix: every start locks, two take over 20 µs (20.62 and 20.90 µs, the listed survey cases), mean acquisition 203 cycles.

With the two-stage filter candidate of `logic-filter-pipeline.md` the two cases pass in the same way, and the survey has every start locking within 20 µs.
