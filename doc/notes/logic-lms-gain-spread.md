# Spread of the calibrated gain

The LMS stops at its first reversal at the smallest step (1/16, each decision over two updates). Over seeds and ratios the model's g·K then spreads from 1.26 to 1.61 at ss and from 1.15 to 1.93 at ff, against the target of 1.5 (Design review, Review of the repairs, N6).

We tried stopping at the second reversal in a row at the smallest step, so that one more decision must turn back. The model's sign-off mode was run at N = 10 to 15 with seeds 1 to 12 at ss and ff, with the logic before the loop filter's register stage and three tracking bits:

| Corner | LMS | Locked | g·K | Slowest lock |
|---|---|---|---|---|
| ss | first reversal | 72 of 72 | 1.26 to 1.61 | 16.44 µs |
| ss | second reversal | 70 of 72 | 1.30 to 1.61 | 19.94 µs |
| ff | first reversal | 72 of 72 | 1.15 to 1.93 | 18.58 µs |
| ff | second reversal | 69 of 72 | 1.22 to 1.76 | 21.26 µs |

The spread narrows only at its top, one more decision costs about 1 µs, and five starts ran out of their 24 updates and failed to calibrate. The change is not taken, and the LMS still stops at its first reversal at the smallest step.

Run: the model (`zintap_model signoff --fit FIT --ratio N --seed S`) built from a copy of the logic with each LMS, on the ss and ff fits made with three tracking bits (model, no corner run of the transistors). The tt fit of that time failed to calibrate at N = 11 with either LMS and was left out.
