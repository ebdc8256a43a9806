# Preset fine code off by 0.25 LSB does not lock in 50 cycles

The design review's case R5 runs the loop with the preset fine code moved by ±0.25 LSB. In the model at tt the 50-cycle run then does not lock. These figures come from the model on the tt fit of the schematic blocks with the DCO of switched DAC cells, with the preset of the transistor loop bench (N = 15, start in tracking, GAIN 1.0, lock count 16, feedback 50 ps late):

| preset shift (fine LSB) | lock flag in the 50 cycles |
|---|---|
| -0.25 | none, error still +38 ps at cycle 29 (code 7) |
| -0.2, -0.15 | none |
| -0.1 | cycle 38 |
| -0.05 | cycle 26 |
| 0 | cycle 24 |
| +0.05, +0.1 | cycle 18 |
| +0.15, +0.2 | none |
| +0.25 | none within 50, lock at cycle 107, error near -32 ps (code 1) from cycle 9 to 40 |

Cause: in tracking, Kp = 1/16 fine LSB a TDC code at g = 1, so a code error of 0.25 LSB is held off by a standing error of 0.25 × 16 = 4 TDC codes, the edge of the TDC range. The integrator at Ki = 2^-10 a code and cycle then needs about 0.25 / (3 × 2^-10) ≈ 85 cycles to take the offset over. The same happens with an ideal tracking DAC (step 1/8, no settling kick) in a copy of the fit, so the DCO's own faults are not the cause.

With the DCO of steering DAC cells (fine step 1.53 MHz, no overshoot) the window is narrower: -0.1 LSB locks at cycle 27, -0.05 at 24, 0 at 22, +0.05 at 21, and -0.15, +0.1 and beyond do not lock in 50 cycles, because one LSB now moves the phase further.

The preset therefore has to be within about ±0.05 to 0.1 LSB for the 50-cycle run, which is a frequency error of about 0.015% at 750 MHz. The loop bench's preset from 150 periods at two codes reaches that only if the DCO in the loop runs as in the preset deck. A larger g or Ki in the preset run would widen the window but changes what the run measures. No change is made here.

Runs that showed it: `build/model/zintap_model step --fit build/fit/tt.json --preset-shift S --cycles 50` for each shift S, and `--cycles 120` for +0.25, on the fit of each DCO.
