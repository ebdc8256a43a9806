# Fit's TDC thresholds from the TDC bench's search

The fit had a threshold search of its own, a copy of the TDC bench's with ckr from a source of its own 1.2 ns after the reference (design review P4 and D1). It now runs the TDC bench's search (`bench/tdc/search.py`, bench mode, port-referred, 0.5 ps instead of the bench's 0.2 ps), so the model and the TDC bench take the same thresholds. The search at the loop's timing (`--mode loop`, FIT_TDC_MODE=loop in the fit) costs about 13 CPU minutes a corner and is not used by the model bench.

Thresholds on the extracted TDC in ps, with the fit's own search (CI run) and with the shared search (model bench under `signoff sim`):

| corner | search | t0 | t1 | t2 | t3 | t4 | t5 | t6 | t7 | mean step |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | fit's own | -40.8 | -18.6 | -16.5 | +9.0 | +24.8 | +40.3 | +61.4 | +91.0 | 18.8 |
| tt | shared | -42.2 | -28.1 | -18.6 | -4.1 | +6.7 | +17.9 | +30.8 | +42.4 | 12.1 |
| ss | fit's own | -67.7 | -53.0 | -36.9 | -22.0 | -7.6 | +6.7 | +23.4 | +38.4 | 15.2 |
| ss | shared | -69.0 | -54.3 | -38.3 | -23.9 | -8.4 | +5.8 | +22.8 | +37.8 | 15.3 |
| ff | fit's own | -30.0 | -20.9 | -12.1 | -2.7 | +6.7 | +14.9 | +24.8 | +35.4 | 9.3 |
| ff | shared | -31.0 | -21.9 | -13.1 | -4.1 | +5.5 | +13.7 | +23.5 | +33.6 | 9.2 |

At ss and ff the two searches agree within 2 ps. At tt the fit's own search put paths 1 to 7 up to 49 ps late, with a step of 2 ps between paths 1 and 2, and the uneven steps were the main cause of the failed linear check at tt (`model-linear-check-filtered-dco.md`). The shared search gives even steps at tt too.

The shared search takes 162 to 222 CPU seconds a corner (46 to 59 queries), against about 135 s for the fit's own search.
