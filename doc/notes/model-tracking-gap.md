# Model bandwidth above the linear transfer at N = 10 and 14

At tt the model's bandwidth check failed at two ratios. These figures come from the model, on the tt fit of the schematic blocks, with the logic of the working tree at the time:

| N | locked code | g | model bandwidth | linear | model peaking | linear |
|---|---|---|---|---|---|---|
| 10 | 26.000 | 0.256 | 0.736 MHz | 0.636 MHz | 0.74 dB | 1.09 dB |
| 14 | 28.000 | 0.371 | 0.849 MHz | 0.597 MHz | 0.60 dB | 1.16 dB |
| 15 | 31.683 | 0.570 | 0.769 MHz | 0.789 MHz | 0.81 dB | 0.89 dB |

Both failing ratios locked on a whole fine code. The fit gives a tracking step of 0.114 fine LSB, so the top tracking code reaches 0.797 LSB and a carry into fine jumps the frequency by 0.203 LSB at once. A code that dithers across a carry therefore sees a DAC gain near twice its mean, and the loop runs wider than the linear transfer, which takes the mean fine step. The cause is the tracking DAC's own step (the tracking LSB is not 1/8 of the fine LSB), not the model.

With the tracking step set to exactly 1/8 in a copy of the fit, all six ratios agree within 7% in bandwidth and 0.4 dB in peaking. With a plain DAC (no settling kick) as well, the bandwidth is 0.97 to 1.14 MHz, which is the logic's design target.

The model keeps its 15% and 0.5 dB tolerance, so the model bench fails while the DCO's tracking step differs from 1/8 LSB by this much. The fix belongs to the DCO: tracking cells fed from a reference scaled by eight, so that a carry moves the frequency by one tracking step.

Runs that showed it: `build/model/zintap_model signoff --fit build/fit/tt.json` and the same with `trk_lsb_in_fine` set to 0.125 (and `settle_kick` to -1, `settle_tau_s` to 0) in a copy of the fit.

On the DCO with tracking cells from a scaled reference the fitted tracking step is 0.124 LSB at tt and 0.127 LSB at ss, and every ratio then passes the check (`model-corner-lock.md`).
