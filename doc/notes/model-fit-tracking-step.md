# Fitted tracking step short of 1/16 with four tracking bits

With the DCO of four tracking bits, the model bench at tt failed its check against the linear transfer. These figures come from the model on the tt fit of the schematic blocks (`CORNER=tt RUN_TAG=t4 NOISE=0 bash bench/model/run.sh`):

| N | locked code | gK | model bandwidth | linear |
|---|---|---|---|---|
| 11 | 21.867 | 0.77 | 1.181 MHz | 0.565 MHz |
| 13 | 17.000 | 0.89 | 1.679 MHz | 0.650 MHz |

The fit gave a tracking step of 0.0578 fine LSB, where the DCO bench gives 0.0624 at tt. Both failing ratios sit at a carry, where a step 7.5% short of 1/16 leaves a gap that the LMS reads as a high gain, so it settles g low and the linear transfer runs narrow. With 0.0625 or 0.0618 in a copy of the fit, every ratio agrees within the tolerance.

Cause: the fit divided the tracking span by the mean fine LSB between fine 32 and 48, while a carry moves the frequency by the LSB at the operating code itself. A run of the same two points for 50 ns gave 0.0578 over 10 to 20 ns and 0.0589 to 0.0593 over 20 to 50 ns, so the start creep accounts for only 2% of the shortfall, and the rest is the difference between the local and the mean fine LSB.

Fix: the detail deck adds the operating code plus one fine LSB, started like the other points, and the tracking step is taken against the difference of those two points. At tt the fit then gives 0.0632, and every ratio agrees with the linear transfer (bandwidth 1.13 to 1.36 MHz, peaking 1.22 dB, lock 18.1 us at N = 15), and a whole new run of the bench gives the same step and agreement (`model-corner-lock.md`).

Runs: the detail stage of `bench/model/fit.sh` alone on the tt run folder above, then `build/model/zintap_model signoff --fit F`; the 50 ns pair from a copy of that folder's detail deck.

## Timed run after the creep (design review P8)

The two points above were each read from 10 to 20 ns after their own start, while the frequency still crept by about 2.5%. The fit now reads the tracking span in one transient at the operating code, after the creep: the operating code until 70 ns, tracking code 15 from 70 to 115 ns, the next fine code from 115 to 160 ns, and the operating code again from 160 to 190 ns, each read over the last 30 ns of its segment (18 ns for the last). The span is taken over all 15 tracking codes, as the DCO bench takes it, and both the span and the local fine LSB are taken against the last read of the operating code. The 8 LSB settling step follows in the same transient.

Four schedules were tried on the tt schematic at band 5, fine 38 (the detail deck of `fit_dco.py` alone, run through ngspice in a private folder), and the figures show why the reads are long and the reference is the last read:

| schedule | tracking step | from 1/16 |
|---|---|---|
| segments of 22 ns read over 12 ns, first read at 36 to 50 ns, drift taken as a line between the first and last reads | 0.0502 | -19.7% |
| the same with the operating code read between the tracking and next-code segments | 0.0565 | -9.6% |
| segments of 26 ns read over 16 ns, first segment to 90 ns | 0.0630 | +0.7% |
| present schedule | 0.0630 | +0.85% |

The creep is not a line: the operating code falls from 770.7 MHz at 32 ns to 769.4 MHz at 50 ns and settles at 769.17 MHz by about 90 ns. A code change also leaves a tail of about 0.1 MHz for 10 to 15 ns (the carry from tracking code 15 to the next fine code overshoots by 8 MHz), and the single periods scatter by about ±0.1 MHz. A 12 ns read therefore moves the ratio by a few percent with its window, and a 30 ns read by about ±0.5%.

The fit at each corner, in the model bench under signoff (schematic, present schedule). The ss and ff runs carried the DCO with the larger reference filter that was tried in the tree and not kept, whose DC operating point is that of the tree's DCO:

| corner | code | fine LSB | tracking step | from 1/16 | DCO bench at fine 31 |
|---|---|---|---|---|---|
| tt | band 5, fine 38 | 1.792 MHz | 0.0630 | +0.85% | 0.0624 |
| ss | band 8, fine 33 | 1.349 MHz | 0.0630 | +0.82% | 0.0624 |
| ff | band 3, fine 33 | 2.260 MHz | 0.0615 | -1.64% | 0.0623 |

At ff two read windows of the same run (85 to 115 ns and 95 to 115 ns for the tracking code) agree within 11 kHz, so the -1.64% is the local fine LSB at fine 33, not the read. The DCO bench's figure is the local ratio at fine 31, where every fine bit changes at the carry, and at fine 33 and 38 only fine bit 0 does.

The fit fails when the step is more than 3% from 1/16. The design review proposed 0.5%, which the local LSB alone exceeds at ff, and a first limit of 1.5% failed the ff fit (`signoff sim signoff/zintap.toml model --corner ff`). The model's linear check no longer depends on this figure, because it takes the DCO gain that the loop sees in the sweep (`model-linear-check-filtered-dco.md`).
