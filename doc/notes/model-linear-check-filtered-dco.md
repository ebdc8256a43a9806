# Model bench: linear check fails at tt with the filtered DCO reference

In the clean-clone CI run the model bench failed at tt and ff, after the DCO took its filtered DAC reference and four tracking bits. The sweep's bandwidth at tt lies about 17% above the linear transfer at every ratio (1.12 to 1.59 MHz against 0.94 to 1.34 MHz), and the peaking 0.1 to 0.4 dB below it, so every ratio is marked DISAGREE and the bench prints no figure. At ff only N = 12 disagrees (1.16 against 0.91 MHz). ss meets every row (1.045 to 1.216 MHz, 1.37 dB, lock 15.4 us).

## Cause

The sweep was right and the linear transfer was not. The linear transfer took the TDC gain as one code per mean threshold step, (t7 - t0) / 7, and the DCO gain as the fitted slope of the fine law. The loop sees neither of them:
- The TDC thresholds of that run are far from even (-40.8, -18.6, -16.5, 9.0, 24.8, 40.3, 61.4, 91.0 ps at tt, a mean step of 18.8 ps), and the steps around the lock point are shorter than the mean. The LMS normalises g against the gain that the loop sees, so it settles g lower than the mean step implies, and the linear transfer with that g runs narrow.
- At ff the tracking step of that fit was 0.0587 fine LSB, 6% short of 1/16 (see the P8 note below), so at N = 12, which locked at code 30.88, a carry leaves a gap and the DCO gain about the lock point is 12% above the slope.

The model on the CI run's own tt fit with the thresholds replaced by evenly spaced ones (same first and last) agrees at every ratio, within 5% in bandwidth. The loop's delay (1.5 reference periods, measured from the logic) and the DAC settling (the fit's 1 ns at tt) were not the cause.

## Fix

The linear transfer now takes both gains as the loop sees them during the sweep, each as a least-squares slope over every measured cycle: the TDC count against the feedback edge's delay from the reference, and the DCO frequency against the logic's code (fine plus tracking over 16). The figures line of each ratio prints both as a multiple of the mean ones. The tolerance stays at 15% in bandwidth.

On the fits of the CI run (model only, `build/model/zintap_model signoff --fit F`):

| corner | TDC gain | DCO gain | bandwidth, sweep against linear | worst ratio | peaking, worst difference |
|---|---|---|---|---|---|
| tt | x1.09 to x1.10 | x1.01 | 1.123 to 1.593 MHz against 1.047 to 1.516 MHz | +8.3% (N = 13) | 0.28 dB (N = 10) |
| ss | x1.00 to x1.01 | x0.98, x1.13 at N = 14 | 1.045 to 1.216 MHz against 1.073 to 1.233 MHz | -5.5% (N = 11) | 0.29 dB (N = 13) |
| ff | x1.01 to x1.03 | x0.94, x1.12 at N = 12 | 1.126 to 1.354 MHz against 1.035 to 1.314 MHz | +12% (N = 12) | 0.42 dB (N = 10) |

Every ratio at every corner now agrees. The bandwidth and peaking figures of the rows come from the sweep and are unchanged by this fix. The linear transfer is also read at the sweep's own 20 frequencies now, rather than on a fine grid, so that both miss the top of the peak alike.

With the fit's present timed run and the TDC bench's search (thresholds -42.2 to +42.4 ps at tt, gains x1.00 to x1.03 of the mean), the tt fit of the model bench gives every ratio within 4.7% of the linear transfer with the single-stage filter, and within 10.5% (N = 11) with the two-stage filter, whose latency the model measures as 2.5 reference periods.

Runs: the CI run's model folders at each corner (fit.json of `signoff run signoff/zintap.toml`), rerun through the rebuilt model.

## Peaking tolerance

With the two-stage filter, the ff fit of the model bench (`signoff sim signoff/zintap.toml model --corner ff`) gave every bandwidth within 12% of the linear transfer, but at N = 10 a swept peaking of 1.65 dB against 1.14 dB, 0.51 dB apart, so the run failed on the 0.5 dB tolerance. The difference is not noise. Four times the measuring cycles (12000 a frequency) gave 1.64 dB at the same ratio. At depths of 2 and 3 TDC steps other ratios move by up to 0.6 dB, and at 3 steps the lock flag falls during the sweep. The other ratios and corners lie between -0.32 and +0.09 dB. We take this to be the quantization of the TDC acting on the loop at the peak, but this is not shown. The check's tolerances stay at 15% and 0.5 dB, so the ff run gives no figure while N = 10 disagrees, and the ff rows stay open with the sweep's figures (bandwidth 1.055 to 1.365 MHz, peaking 1.65 dB, lock 17.86 us).

The tt fit below is that of the tree's DCO, and the ss and ff fits carried the DCO with the larger reference filter that was tried in the tree and not kept, with the same DC operating point.

| corner (two-stage filter, fits of the model bench) | bandwidth, worst against linear | peaking, worst difference |
|---|---|---|
| tt | +10.5% (N = 11) | -0.32 dB (N = 12) |
| ss | +7.4% (N = 13) | -0.18 dB (N = 13) |
| ff | +12.5% (N = 14) | +0.51 dB (N = 10) |
