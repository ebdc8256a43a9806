# Model cold start and bandwidth at the three corners

## First attempt: DCO with switched DAC cells

The model rows (bandwidth_low, bandwidth_high, peaking, cold_lock) were not met. These figures come from the model on the fits of the schematic blocks (`make fit`, the DCO with switched DAC cells), with the logic of the working tree as it then stood. The logic was changing during the runs, and a ratio that locked in one build failed in the next.

### Fits

| corner | TDC step | tracking step | code step: kick κ, τ | divider delay | arbiter offset | drift at fixed code |
|---|---|---|---|---|---|---|
| tt | 12.19 ps | 0.116 LSB | 4.2, 13.0 ns | 261 ps | -0.30 ps | -2.0% at -40 C, -2.4% at 125 C |
| ss | 15.42 ps | 0.117 LSB | 12.7, 9.3 ns | 331 ps | -0.55 ps | -19.8% at -40 C |
| ff | 9.88 ps | 0.138 LSB | 8.7, 5.0 ns | 203 ps | -0.59 ps | -3.0% at 125 C |

### Results

| corner | as fitted | ideal DAC: tracking step 1/8, no kick |
|---|---|---|
| tt | N 11 no lock (lms_fail); bandwidth 0.62 to 0.90 MHz, and 0.90 MHz at N 12 against 0.67 MHz linear | every ratio locks by 19.8 us; bandwidth 0.99 to 1.12 MHz, peaking 1.19 dB at most, all within the linear check |
| ss | N 12 no lock (lms_fail); N 13 and 15 stay in acquisition with the fine code at a rail | N 13 and 15 still rail; the others lock by 20.1 us at 0.99 to 1.07 MHz |
| ff | only N 12 (34.6 us) and N 14 (11.7 us) lock; the others end in lms_fail | every ratio locks by 16.9 us; bandwidth 1.07 to 1.16 MHz, peaking 1.15 dB at most |

Causes, in the order of their weight:
- A change of the fine code overshoots. The excess frequency starts at κ times the change and decays with τ, so one LSB adds about 4 (tt) to 9 (ss) times the phase that the LSB itself gives in a reference period. The LMS then aims g at the step response, which is not the loop's gain at its bandwidth, and the calibration fails at most ratios at ff. With κ = -1 and τ = 0 in a copy of the fit, the same logic locks at every ratio at tt and ff.
- The tracking step is not 1/8 LSB, so a carry into fine jumps the frequency (tt, ss) or moves it back (ff). Where the loop sits on a carry its gain runs above the linear transfer (`model-tracking-gap.md`).
- At ss the fine span is 1.26 band steps (49 MHz against 39 MHz), so targets between band centres rail the fine code (N 13 at 650 MHz, N 15 at 750 MHz).
- At ss the DCO runs 20% slower at -40 C than at 125 C at fixed codes, so the temperature ramp from -40 C (S1) cannot hold lock.

These belong to the DCO: DAC cells that steer their current rather than switch it (L1), tracking cells from a reference scaled by eight (L2), the fine span of 2.1 band steps (L14) and the bias's temperature slope (L15).

Runs: `make fit CORNER=c` for each corner, `build/model/zintap_model signoff --fit build/fit/c.json`, the same on copies of the fits with `trk_lsb_in_fine` 0.125, `settle_kick` -1 and `settle_tau_s` 0, and `build/model/zintap_model ramp --fit build/fit/ss.json`.

## Second attempt: DCO with steering DAC cells

The DCO was then rebuilt with DAC cells that steer their current, a fine span of about 2.1 band steps and tracking cells from a scaled reference. On new fits, with the logic changed since, the model rows are met at tt and ss, and at ff the figures are within the limits but the linear check fails at two ratios. These figures come from the model on the fits of the schematic blocks.

| corner | tracking step | code step: kick κ, τ | fine span over band step | bandwidth | peaking | worst cold lock |
|---|---|---|---|---|---|---|
| tt | 0.124 LSB | -0.88, 2.0 ns (a plain lag) | 2.3 | 1.10 to 1.28 MHz | 1.05 dB | 14.6 us (N = 11) |
| ss | 0.127 LSB | -0.52, 1.5 ns | 2.3 | 0.97 to 1.12 MHz | 1.22 dB | 15.9 us (N = 11: search 2.9, acquire 3.6, calibrate 7.0, lock count 1.3 us) |
| ff | 0.121 LSB | -1.30, 1.5 ns | 2.1 | 1.03 to 1.28 MHz | 1.17 dB | 15.5 us (N = 13) |

At tt and ss every ratio agrees with the linear transfer within the stated tolerance. At ff two ratios lock on a whole fine code (N = 11 at 32.000, N = 14 at 17.000) and run 20% and 17% wider than the linear transfer (1.28 against 1.07 MHz, 1.04 against 0.89 MHz), so the model bench fails there. With the tracking step set to exactly 1/8 in a copy of the ff fit both agree within 4%, so the tracking step's 3% shortfall at a carry is the cause (`model-tracking-gap.md`). The ff fit's κ of -1.30 is a small undershoot of 0.3 of the step for about 1.5 ns.

At ff, R3 holds: over 5000 locked cycles the TDC count stays at 3 to 5 (N = 10: 361, 4241, 398; N = 15: 144, 4698, 158) with no loss of lock, and the ramp from -40 C to 125 C (drift -3.5% at fixed code) holds lock at every ratio. At ss the temperature ramp from -40 C to 125 C over 1 ms (S1, drift 4.3% at fixed code) holds lock at five ratios. At N = 14 the search at -40 C leaves the code at 16.8, and the ramp takes it to the rail (fine_rail, loss of lock).

Runs: `CORNER=tt RUN_TAG=fast FIT_TMAX=33p bash bench/model/fit.sh` (step limit 33 ps), `make fit CORNER=ss`, `make fit CORNER=ff`, then `build/model/zintap_model signoff --fit F`, `ramp --fit F` and `histogram --fit F --ratio 10` (and 15).

## Third attempt: four tracking bits

The DCO then took a fourth tracking bit of 1/16 fine LSB, with one fine unit split into sixteen slices (review N1). These figures come from the model on fits of the schematic blocks made by the present `bench/model/fit.sh` (tracking step against the local fine LSB, `model-fit-tracking-step.md`), with the logic of the fourth tracking bit. The ss fit took its TDC thresholds before the TDC's last change (-78 to +34 ps, where the TDC bench now gives -93 to -8 ps), and tt and ff after it.

| corner | tracking step | code step: kick κ, τ | bandwidth | peaking | worst cold lock |
|---|---|---|---|---|---|
| tt | 0.0632 LSB | -1.31, 4.0 ns | 1.07 to 1.33 MHz | 1.17 dB | 18.4 us (N = 15) |
| ss | 0.0628 LSB | -1.28, 3.0 ns | 0.94 to 1.17 MHz | 1.40 dB | 20.2 us (N = 13: acquire 6.1, calibrate 8.8 us) |
| ff | 0.0598 LSB | -1.20, 3.75 ns | 1.17 to 1.36 MHz | 1.25 dB | 18.4 us (N = 10) |

Every ratio agrees with the linear transfer at all three corners, N = 14 at ff included, so the model bench's own check passes. At ss the worst cold start misses the specification's 20 us by 0.2 us.

Over twelve seeds at each corner (72 cold starts and sweeps a corner):

| corner | gK | bandwidth | peaking | cold lock | starts over 20 us | disagreeing sweeps |
|---|---|---|---|---|---|---|
| tt | 1.32 to 1.69 | 1.00 to 1.37 MHz | 1.25 dB at most | 11.9 to 20.3 us | 1 | 0 |
| ss | 1.33 to 1.67 | 0.94 to 1.25 MHz | 1.45 dB at most | 8.5 to 20.3 us | 4 (N = 13) | 0 |
| ff | 1.40 to 1.96 | 0.95 to 1.54 MHz | 1.28 dB at most | 10.4 to 22.2 us | 6 | 0 |

The spread of gK (review N6) is still about 25% at ff, and the cold start runs past 20 us at ss and ff for some seeds, in acquisition and calibration. These belong to the logic.

Runs: `CORNER=c RUN_TAG=t6 NOISE=0 bash bench/model/run.sh` at tt and `RUN_TAG=t5` at ff; at ss the detail stage of `bench/model/fit.sh` rerun on the folder of `RUN_TAG=t4` with its bands, thresholds and arbiter offset; then `build/model/zintap_model signoff --fit F --seed S` for S = 1 to 12.
