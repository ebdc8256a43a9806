# The case that cannot calibrate

The calibration-fail cases scaled the DCO gain by 1/16 and 16. The loop never settled, so the LMS made no update, g stayed at its start and the flag came from waits for the centre code that timed out. A copy of the logic with the rail exit removed still passed every check (Design review of the plan, Review of the first loop, L7).

The cases now settle at their starting g and need a g beyond a rail. GAIN scales the band search's estimate, so the start is set by a GAIN write under manual override:

| Case | TDC step | Band step | GAIN | Start g*K | g needed | Rail |
|---|---|---|---|---|---|---|
| lms_fail.g_below_rail | 1.33 ps | 47 MHz | 7 | about 3 | 0.050 | 1/16 |
| lms_fail.g_above_rail | 300 ps | 23.5 MHz | 255 | about 1 | 11.25 | 7.97 |

The bench checks that g sits exactly at the rail when STATUS.lms_fail rises, that the loop then tracks at that g for 1000 cycles without lock and without a new calibration, that a write of 1 clears the flag for good, and that a new start calibrates and sets it again. The flag rose at 17.9 µs (below) and 10.7 µs (above) after the start.

A loop that needs g below 1/16 has g*K = 1.5 only with K above 24 TDC codes a fine LSB a cycle, where one tracking LSB is 3 TDC codes. Such a loop cannot hold the centre code for long, so the low case starts at twice the target gain and reaches the rail after a few updates of too large a step, rather than from a settled loop near its target.

Run: `bash bench/logic/run.sh` (RTL, bench plant, no corner), cases lms_fail.*, traces `trace_g_below_rail.txt` and `trace_g_above_rail.txt`.
