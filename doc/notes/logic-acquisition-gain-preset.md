# Gain during acquisition

Acquisition ran at g = 1, the reset value of the LMS accumulator, until the calibration loaded the band search's estimate. Over the spread of the bench plant that is up to about 8 times the target g·K at a TDC step of 7 ps and DCO gain ×1.35, and with the loop filter's planned register stage (two cycles of latency) such a loop limit-cycles at about ±48 ps in the low gear and leaves acquisition only at its 511-cycle time-out.

The LMS now takes a preset as the sequencer passes from BAND_SEARCH to ACQUIRE, and the calibration after a search starts from that g instead of loading the estimate again. We tried these presets:

| Preset | Filter | Logic bench misses | Survey of 378 starts |
|---|---|---|---|
| none (g = 1) | one cycle | 0, and 7 listed | 3 over 20 µs, 4 calibrations fail |
| the estimate | one cycle | 5 (spread at TDC 21 ps, four with g 0.57 to 0.61 of the target, one without lock) | 15 calibrations fail, all at TDC 21 ps |
| 1.5 times the estimate | one cycle | 0, and 2 listed | every start locks, 2 over 20 µs (20.62 and 20.90 µs) |
| none (g = 1) | two cycles | 6 (spread at TDC 7 ps with DCO ×1.35, and at TDC 21 ps) | 24 outside 20 µs or 20% of g |
| twice the estimate, calibration from the estimate | two cycles | 1 (spread.n15_tdc21_dco0.70, g 0.54) | 4 outside 20 µs or 20% of g |
| 1.5 times the estimate | two cycles | 0 | every start locks, slowest 19.76 µs |

At a TDC step of 21 ps the estimate from the search's counts is as low as half the target. A loop at that g settles too slowly to leave acquisition, and a calibration started there from the estimate runs out of its 24 updates waiting for centred samples. From 1.5 times the estimate the calibration takes a median of 272 cycles over the survey, against 269 before.

The loop model, on the tt, ss and ff fits with the tracking step set to 1/16 of a fine LSB, N = 10 to 15, one-cycle filter:

| Corner | g·K, 12 seeds, before | after | Slowest lock, before | after | Bandwidth, 4 seeds, before | after |
|---|---|---|---|---|---|---|
| tt | 1.01 to 1.34 | 1.04 to 1.30 | 16.04 µs | 15.86 µs | 0.60 to 0.81 MHz | 0.66 to 0.80 MHz |
| ss | 1.32 to 1.73 | 1.36 to 1.84 | 17.20 µs | 17.06 µs | 0.91 to 1.25 MHz | 0.94 to 1.26 MHz |
| ff | 1.39 to 1.86 | 1.35 to 1.69 | 19.56 µs | 18.56 µs | 1.07 to 1.52 MHz | 1.02 to 1.23 MHz |

Every run locked. Peaking stayed at or below 1.41 dB before and 1.38 dB after.

Run: `bash bench/logic/run.sh` (RTL, bench plant, no corner) and `tb_loop RUN_DIR survey`, with 4 tracking bits. The two-cycle rows used a copy with the pipelined filter under development and the bench's latency expectation at 2. The model (`zintap_model signoff --fit FIT --ratio N --seed S`) was built from copies of the logic, on the corners' fits made with three tracking bits, with trk_bits set to 4 and the tracking step to 1/16 (model only).
