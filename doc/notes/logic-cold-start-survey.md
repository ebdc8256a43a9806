# Cold starts of the wider survey

The survey runs 378 cold starts on the logic bench's plant: TDC step 7, 12 and 21 ps, DCO gain ×0.7, 1 and 1.35, N = 10 to 15, and the target 0.1 to 0.7 of a band above a band's fine 16 in steps of 0.1. The bench's own spread case takes 54 of these and passes. The starts over 20 µs, or whose calibration fails, are now listed cases (survey.*) in the bench: each is run and printed, a miss there does not fail the bench, and the bench prints their number as listed_misses.

| Logic | Over 20 µs | Calibration fails | Median | 90th percentile | Slowest |
|---|---|---|---|---|---|
| 3 tracking bits, acquisition at g = 1 | 4 (20.16 to 23.02 µs) | 1 | 14.72 µs | 17.28 µs | 23.02 µs |
| 4 tracking bits, acquisition at g = 1 | 3 (20.14 to 23.04 µs) | 4 | 14.62 µs | 17.26 µs | 23.04 µs |
| 4 tracking bits, g preset from the search | 2 (20.62 and 20.90 µs) | 0 | 14.74 µs | 17.16 µs | 20.90 µs |
| 4 tracking bits, g preset at 9/8 of the estimate, integral held in the calibration | 1 (20.18 µs) | 2 | 14.32 µs | 16.74 µs | 20.18 µs |

With 3 bits the failed calibration (TDC 12 ps, DCO ×1.35, N = 12) ended in a limit cycle of the gears in the calibration. In the low gear the phase drifted out of the TDC range over about 16 samples, the high gear pulled it back, and its halving returned the integral to the same value each time (35.15 to 35.18 fine LSB), so the LMS never found four centred samples and ran out of its 24 updates. With 4 bits the four failures were at TDC 21 ps, where g ended at 0.52 to 0.65 of the value that gives g·K = 1.5. The preset of g at the start of acquisition (see `logic-acquisition-gain-preset.md`) removed both kinds. The two starts still over 20 µs (TDC 7 ps, DCO ×0.7 at N = 10 and ×1 at N = 12) spend about 460 cycles in the calibration, against a median of 272.

The list keeps every start that missed in one of these revisions, so that a return shows; on the last row every listed start passes. That row's two failed calibrations are at TDC 21 ps with DCO gain ×0.7 (N = 13, shift 0.2 and N = 15, shift 0.5): the first g is 0.45 of the ideal one there, acquisition runs to its 10 µs limit and the loop rings through the calibration. They came with the first g lowered from 1.5 to 9/8 of the estimate, which the fast corner's mismatch samples needed (`lms-narrow-centre-code.md`); its median and 90th percentile are over the 376 starts that locked. The specification's 20 µs is judged on the model at the corners, one start a ratio, and at ff over 20 DCO phases and the TDC's mismatch samples (rows cold_lock and cold_lock_survey), and this plant's spread is wider than the corners'.

Run: `bash bench/logic/run.sh` builds `tb_loop` in the run folder, then `tb_loop RUN_DIR survey` (all starts) or `tb_loop RUN_DIR survey TDC_PS DCO_SCALE N SHIFT` (one start, with a trace). RTL on the bench plant, no corner. The second row came from a copy of the tree with TRK_BITS set to 4, before the tree took four tracking bits.
