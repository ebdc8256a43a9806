# Circuit fault for a model row: filter bypass left on

A circuit fault was wanted that moves a row of the model. The slow DAC first considered is caught by the fit but moves no row (`model-fault-starve-cap.md`). The fault tried next drives the gate of the DCO's filter bypass (`xfilt_sw`) from en instead of from the kick ramp. The bypass then stays on while the DCO runs, and the reference diode's noise reaches the DAC cells' gates without the filter. It is a slip of one node name. The DC operating point does not change, and the fit reads the same DCO within its scatter (tracking step +0.72% against +0.77% from 1/16, τ = 1.5 ns in both), so only the noise estimate and the random jitter row move.

These figures come from the model bench at tt under `signoff sim signoff/zintap.toml model --corner tt` in two copies of the tree, with and without the fault (schematic blocks, extracted TDC, two-stage filter). Both copies carried the DCO with the larger reference filter (filter resistor l=800 and a 2000 um2 gate capacitor on iref_f) that was tried in the tree for a while and not kept:

| | L at 100 kHz | L at 1 MHz | rj_ps | other model rows |
|---|---|---|---|---|
| without the fault | -67.3 dBc/Hz | -92.1 dBc/Hz | 13.91 | met (bw 1.104 to 1.449 MHz, 1.07 dB, 15.3 us) |
| with the fault | -56.7 dBc/Hz | -81.3 dBc/Hz | 48.53 | met (bw 1.170 to 1.283 MHz, 1.12 dB, 15.26 us) |

With that filter the fault turns random_jitter from met to missed. The tree's own DCO (filter resistor l=400) gives 19.53 ps at tt without any fault (its tt fit and noise estimate, rerun through the model with the two-stage filter), so random_jitter already fails there and the fault cannot show a change of verdict. No fault entry was made. The patch is ready for a DCO whose estimate meets the row: the line above with `kick` replaced by `en`, and `fails = "spec:random_jitter"`. The row is judged at tt only, so the fault would cost one model bench at tt in CI, 1087 s of CPU in this run.
