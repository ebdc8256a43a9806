# Model agreement: the bench's first cycle precedes the step

The loop bench stops at the first feedback edge after the divider's release, moves the reference and resumes. Its cycle 0 is therefore the feedback edge against the reference before the move, and the 50 ps step first shows in cycle 1. The model's step mode applies the step from its cycle 0. The comparison paired the two tables by cycle number, so the bench's cycle 0 (-557.9 ps in run tt3) fell into the first 8-cycle mean and the model ran one cycle ahead of the transistors throughout.

The comparison now pairs the bench's cycle k + 1 with the model's cycle k. On the tables of run tt3 (tt, extracted TDC, two-stage filter, locked at cycle 25), with the same thresholds and lock points:

| pairing | peak difference of the 8-cycle means | model_error_pct |
|---|---|---|
| by cycle number | 79 ps at cycle 7 | 158.64 |
| bench one cycle later | 10.74 ps at cycle 19 | 24.14 |

The step applied from the transistors' lock point was 44.5 ps. The remaining difference is in the pull-in: the transistors reach their lock point by cycle 21, and the model is still 4 ps from its own at cycle 29. The model takes the TDC bench's thresholds, which lie about 10 to 15 ps earlier than where the TDC decides in the loop (see the note on the TDC at the loop's timing), so its gain near the lock point is not the one that the transistors see.

Run: `bash bench/loop/agreement.sh` on a copy of the tt3 run folder (preset.env, loop.txt.cycles.csv, loop.meta, thresholds.txt), model built from this revision's logic.
