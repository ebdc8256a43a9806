# LMS: no calibration with a narrow centre code, and slow cold starts at ff

With ordinary TDC mismatch at the fast corner the cold start either ended in STATUS.lms_fail,
with the loop tracking and lock low, or locked after more than 20 µs. The model bench made one
cold start a ratio, from one DCO phase, on the nominal TDC, and gave 16.8 µs at ff, so it did not
see this.

The model bench now runs a cold-start survey at ff (`zintap_model survey`, rows
`cold_lock_survey` and `cold_lock_survey_unlocked` of the project file): ratios 10 to 15, 20 DCO
phases, and 24 TDC threshold sets, namely the fit's own, the TDC bench's 20 mismatch samples
(seeds 1 to 20, each searched to 0.5 ps with the kit's mismatch on), the fit's own with its centre
code narrowed to 4 ps about its middle, and two sets with a 4 ps centre code in
`tests/cases/model/narrow_centre_thresholds.txt`. 2880 starts in all. Before the repair
(`signoff sim signoff/zintap.toml model --corner ff`, on this bench with the logic unchanged;
schematic blocks, extracted TDC, model):

| TDC set | Slowest lock | Starts without lock |
|---|---|---|
| fit (centre code 9.6 ps) | 19.00 µs | 0 of 120 |
| 20 mismatch samples | 18.72 to 24.36 µs, 7 samples over 20 µs | 0 |
| fit with a 4 ps centre code | 25.42 µs | 14 of 120 |
| narrow_centre_a, narrow_centre_b | 25.50 and 26.26 µs | 11 and 6 of 120 |
| all | 26.26 µs | 31 of 2880 |

## Cause

Two things, both in the calibration.

1. **The wait for the centre code.** An update started only after four samples in a row at the
   centre code. At ff, N = 10 (band 0, 500 MHz), one tracking LSB moves the phase 5.5 ps a cycle,
   so the sigma-delta's dither alone moves the phase by more than a centre code of 4 ps, and the
   loop passed through that code in one to three samples. Each wait timed out after 32 cycles and
   counted as an update, and after 24 of them (15.4 µs) the calibration failed. In the starts that
   did converge, 7 to 10 of the updates were such time-outs.
2. **The first g.** Acquisition and the calibration started at 1.5 times the band search's
   estimate. The estimate takes a TDC step of 12 ps (the extracted TDC at ff has 9.5 ps) and 31 fine
   LSB a band, so at ff it came 1.3 to 2.4 times above the converged g, and
   the start 2.0 to 3.6 times (0.425 against 0.12 at N = 10). At that g each calibration step of
   three codes at the target became nine, threw the phase out of the TDC range, and the loop rang
   there at 200 to 800 ps for several waits. The LMS came down by 1/8, then 1/4, an update.

## Fix

- The filter holds its integral during a calibration step, not the code with the last
  proportional step in it (`rtl/zintap_pi_filter.sv`).
- So an update can start at the centre code after three samples within one code of it, not four
  at it (`rtl/zintap_lms.sv`).
- The first g is 9/8 of the estimate, and the LMS steps by 1/4 of g from the first update, with
  the growth of the step before the first reversal removed (it can no longer grow).

The band search, the sign-sign LMS with its failure flag and the PI filter with its gain
multiplier are otherwise unchanged. After the repair (the same command on this revision, and
the clean-clone CI run of commit 4cd790a alike): slowest 19.68 µs, no start without lock; every set's slowest lies from 16.80 to 19.68 µs. The
fit's own cold starts, one a ratio: 15.72 µs at ff (16.76 before), 15.36 at tt, 13.64 at ss. The
converged g·K over the ratios: 1.28 to 1.42 at tt, 1.29 to 1.46 at ss, 1.24 to 1.59 at ff.

## Attempts

Each attempt was built in a copy of the tree and run through the model on the ff fit of the
clean-clone CI run of commit ced22ca (the extracted TDC's thresholds replaced as stated), and the
last ones through the logic bench (`bash bench/logic/run.sh`, RTL on the bench's plant). "Stress"
is 1800 cold starts over 15 sets at tt, ss and ff (each fit's own, thresholds scaled to 7 and
21 ps steps, a 4 ps centre code, and at ff the two narrow sets and the seed-5 mismatch sample
-21.8 to 42.9 ps), 20 phases each; "survey" is the 2880-start survey above.

| Change | Stress: without lock, over 20 µs, slowest | Survey at ff | Logic bench |
|---|---|---|---|
| none | 50, 95, 26.86 µs | 31 without lock, 26.26 µs | passes |
| wait within one code of the centre, code held with its proportional step | ff sets worse (ff_b 19 of 120 without lock) | | |
| g halved at an update out of range before the first reversal | ff sets alone: 6 of 480 without lock | | |
| integral held, wait within one code, first g 1.0 × estimate | 0, 4, 24.72 µs | | |
| same, first g 1.5 × estimate | 0, 8, 22.26 µs | | |
| integral held, wait within one code, first step 1/4, first g 1.0 × | 0, 2, 23.80 µs | 0, 19.10 µs | 7 misses: the rail case, and six starts at TDC 21 ps with DCO gain ×0.7 or ×1 |
| same, first g 1.25 × | 0, 3, 20.98 µs | 0, 21.34 µs | 1 miss, the rail case |
| same, plus the first step cut short when the phase leaves the range | 0, 3, 20.98 µs | 1, 20.16 µs | 1 miss, the rail case |
| same, plus the step regrowing at the last k | 0, 10, 21.06 µs | 4, 21.48 µs | |
| first g 1.5 ×, first step cut short | 0, 2, 23.10 µs | 1, 23.42 µs | passes |
| **first g 9/8 ×, no cut (kept)** | 0, 2, 20.94 µs | 0, 19.68 µs | passes (rail case adjusted) |
| kept, plus a wait timed out with the error on one side raising g | 0, 2, 20.94 µs | 0, 19.68 µs | its 378-start survey still has 2 failed calibrations |

The first g trades the two ends of the spread against each other: below about 9/8 of the
estimate a 21 ps TDC on a low DCO gain starts at half the target, settles too slowly to leave
acquisition in time and rings during the calibration; above it the fast corner's lowest ratio
starts three times above the target. The logic bench's case `lms_fail.g_below_rail` now sets
GAIN to 11 rather than 8, so that its loop still starts at twice the target, as the case states.

## What remains

- At tt, the fit's own TDC with its centre code narrowed to 4 ps: slowest of 240 starts
  20.34 µs (N = 13, phase 16, 8.9 µs of it in acquisition's high gear); 24.34 µs and 4 starts
  without lock before. The same set at ss: 19.08 µs (23.92 µs and 4 without lock before). These are
  `zintap_model survey` runs on the tt and ss fits of the `signoff sim` run above, outside CI, and
  are listed in `signoff/pending` as cold_lock_survey_tt.
- The stress set's two starts over 20 µs are both at tt, N = 13: a 21 ps TDC (20.94 µs) and the
  4 ps centre code (20.34 µs), each with 8.9 to 10.2 µs in acquisition.
- The logic bench's survey of 378 starts (`tb_loop RUN_DIR survey`): 2 calibrations fail, both at
  TDC 21 ps with DCO gain ×0.7 (N = 13 and 15), where the first g is 0.45 of the ideal one, the
  acquisition times out and the loop rings through the calibration; one start takes 20.18 µs.
  Before: every start calibrated, two took 20.62 and 20.90 µs (`logic-cold-start-survey.md`).
