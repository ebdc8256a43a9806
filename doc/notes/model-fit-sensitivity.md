# Model figures move far more than the fit

We tried to cut the model bench's CPU by loading the fit's DCO decks with the divider's input buffer in place of the whole divider. The new fit differed from the old one by at most 0.03% in the band law, 0.02% in the tracking step, 0.3% in the kick and 0.6 ps in the divider delay, with the same TDC thresholds. Yet the bench then failed at ff: at N = 11 the sweep's bandwidth was 1.261 MHz against 1.072 MHz from the linear transfer, beyond the 15% tolerance, so the run printed no figure. The change was not kept, and the fit's decks are as they were.

## Cause

The model's cold start and LMS calibration are very sensitive to the fit. We perturbed the ff fit of the unchanged bench by one parameter at a time and ran the model alone (`zintap_model signoff --fit F`):

| change to the ff fit | bw_min_mhz | bw_max_mhz | peaking_db | lock_us | linear check |
|---|---|---|---|---|---|
| none | 1.1244 | 1.4307 | 1.112 | 18.72 | met |
| divider delay +0.5 ps | 1.1154 | 1.3873 | 1.140 | 18.36 | met |
| divider delay -0.5 ps | 1.1563 | 1.3792 | 1.076 | 17.60 | met |
| kick x 1.003 | 1.1347 | 1.4311 | 1.186 | 17.54 | met |
| tracking step x 1.0002 | 1.1569 | 1.6079 | 1.202 | 16.34 | met |
| band law x 1.0001 | 1.0209 | 1.3019 | 1.355 | 17.70 | fails at N = 11 |
| band law x 0.9999 | 1.0187 | 1.6054 | 1.184 | 15.66 | fails at N = 12 |
| arbiter offset +0.1 ps | 1.1244 | 1.4307 | 1.112 | 18.72 | met |
| TDC thresholds +0.1 ps | 1.1282 | 1.4316 | 1.086 | 18.16 | met |

A shift of 100 ppm in the band law, well inside the scatter of a band point's read, moves bw_max_mhz by 10% and fails the linear check at one ratio. The converged LMS gain g at N = 11 ranges from 0.135 to 0.158 over these runs. The bandwidth rows therefore carry about ±10%, the peaking about ±0.15 dB and the lock time about ±1.5 us from the fit's numerical scatter alone, and the linear check at ff sits at its tolerance.

The same holds at tt, on the unchanged bench's tt fit and noise estimate, where every run meets the linear check:

| change to the tt fit | bw_min_mhz | bw_max_mhz | peaking_db | lock_us | rj_ps |
|---|---|---|---|---|---|
| none | 1.1153 | 1.2719 | 1.353 | 14.62 | 19.846 |
| band law x 1.0001 | 1.1821 | 1.2299 | 1.301 | 18.46 | 19.640 |
| band law x 0.9999 | 1.1521 | 1.4106 | 1.482 | 16.64 | 19.810 |
| divider delay +0.5 ps | 1.1046 | 1.4672 | 1.330 | 14.56 | 19.039 |
| tracking step x 1.0002 | 1.1094 | 1.2711 | 1.284 | 15.18 | 19.037 |

The cold lock time moves by up to 3.8 us of its 20 us limit, and the jitter estimate by 0.8 ps.

With the new fit at ff, swapping in the old band law, the old tracking step or the old kick each passes the check again, with bw_min_mhz from 1.026 to 1.122.

## Fix

None yet. The check must not be eased. Its margin has to come from the model, for instance by taking g as the loop sees it over the sweep, as the linear transfer already does for the TDC and DCO gains (`model-linear-check-filtered-dco.md`), or from a calibration that settles g closer.

Runs: `signoff sim signoff/zintap.toml model --corner ff` on the unchanged and the changed bench, and the model alone on the perturbed copies of the unchanged bench's `fit.json`.
