# Fitted tracking step short of 1/16 with four tracking bits

With the DCO of four tracking bits (in the tree from 21:11 UTC), the model bench at tt failed its check against the linear transfer. These figures come from the model on the tt fit of the schematic blocks (`CORNER=tt RUN_TAG=t4 NOISE=0 bash bench/model/run.sh`, 21:39 to 21:50 UTC):

| N | locked code | gK | model bandwidth | linear |
|---|---|---|---|---|
| 11 | 21.867 | 0.77 | 1.181 MHz | 0.565 MHz |
| 13 | 17.000 | 0.89 | 1.679 MHz | 0.650 MHz |

The fit gave a tracking step of 0.0578 fine LSB, where the DCO bench gives 0.0624 at tt. Both failing ratios sit at a carry, where a step 7.5% short of 1/16 leaves a gap that the LMS reads as a high gain, so it settles g low and the linear transfer runs narrow. With 0.0625 or 0.0618 in a copy of the fit, every ratio agrees within the tolerance.

Cause: the fit divided the tracking span by the mean fine LSB between fine 32 and 48, while a carry moves the frequency by the LSB at the operating code itself. A run of the same two points for 50 ns gave 0.0578 over 10 to 20 ns and 0.0589 to 0.0593 over 20 to 50 ns, so the start creep accounts for only 2% of the shortfall, and the rest is the difference between the local and the mean fine LSB.

Fix: the detail deck adds the operating code plus one fine LSB, started like the other points, and the tracking step is taken against the difference of those two points. At tt the fit then gives 0.0632, and every ratio agrees with the linear transfer (bandwidth 1.13 to 1.36 MHz, peaking 1.22 dB, lock 18.1 us at N = 15), and a whole new run of the bench at 22:18 UTC gives the same step and agreement (`model-corner-lock.md`).

Runs: the detail stage of `bench/model/fit.sh` alone on the tt run folder above (21:53 UTC), then `build/model/zintap_model signoff --fit F`; the 50 ns pair from a copy of that folder's detail deck.
