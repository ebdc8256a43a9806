# Starve-line capacitor fault not caught through the fit

A circuit fault was wanted that moves a model row through the fit: a capacitor on the DCO's starve line far too large, so that the DAC settles slowly and the loop's latency grows. The starve line holds no capacitor of its own, only a wire load of 5 fF (`cw_bias_n`) beside about 10 pF of mirror and starving gates, so the fault was written as that wire load entered far too large. Each trial ran the model bench at tt on a scratch copy of the tree with the patched DCO (`CORNER=tt RUN_TAG=... NOISE=0 bash bench/model/run.sh`, schematic fit, model figures).

A first check with a plain 8 LSB step deck (the fit's stepped run alone, DCO of three tracking bits) showed that 10 pF on bias_n doubles the time that the step takes to reach 90% (from about 9 ns to 18 ns), while 10 pF on bias_p hardly changes it.

| cw_bias_n | fitted τ, κ | tracking step | result |
|---|---|---|---|
| 5 fF (clean) | 4.0 ns, -1.31 | 0.0632 | every row met, bandwidth 1.07 to 1.33 MHz, lock 18.4 us |
| 45 pF | 7.0 ns, -0.55 | 0.0593, against the mean fine LSB (before `model-fit-tracking-step.md`) | N = 12 disagrees with the linear transfer, so the bench fails as a run, not on a row |
| 90 pF | 7.0 ns, -0.51 | 0.0629 | every row met, bandwidth 1.10 to 1.29 MHz, peaking 1.09 dB, lock 17.5 us |

Cause: the fit reads the step for 25 ns. A DAC slower than about 10 ns has not settled by the end of that window, so the tail that the fit takes as the settled value is low, and the fitted κ drops towards -0.5 rather than showing a long τ. The model then sees a DAC that is hardly slower than the clean one. In the model alone, on a tt fit with κ = -1.24 and an exact tracking step, τ = 20 ns raises the worst cold lock to 20.4 us, and τ = 40 ns makes every ratio disagree with the linear transfer.

## Settling read again

The fit now reads the 8 LSB step for 40 ns in its timed run, after the creep, and fits the time constant, the settled value and the amplitude together from the extreme on, so that the settled value no longer comes from an unsettled tail (`model-fit-tracking-step.md`). The excess phase past the end of the read is added from the fitted exponential. On the tt schematic this gives τ = 1.5 ns and κ = -1.57, with a settled step of 14.02 MHz against 14.34 MHz from eight local fine LSB.

With both wire loads of the starve lines entered in pF instead of fF (`cw_bias_n` and `cw_bias_p` at 15 pF, about doubling each line's capacitance), the same read gives τ = 3.75 ns and κ = -1.24 (detail deck alone at band 5, fine 38, tt). In the model on the tt fit of the CI run, the rows move only from τ of about 15 to 30 ns on:

| τ (κ = -1) | tt | ss | ff |
|---|---|---|---|
| 10 ns | bw 1.18 to 1.73 MHz, lock 14.9 us | bw 1.22 to 1.44 MHz | N = 10 and 12 disagree |
| 20 ns | bw_max 1.84 MHz, lock 20.5 us | bw 1.53 to 1.68 MHz | bw_max 1.85 MHz, lock 22.8 us |
| 30 ns | bw_max 2.06 MHz | bw_max 1.99 MHz | bw_max 2.05 MHz |

The LMS reads a slow DAC as a low gain and raises g, so the bandwidth rises with τ. A slip of a unit on the starve lines' wire loads is therefore caught by the fit (τ more than doubles) but moves no row, because the lines already carry about 15 pF of gates and the DAC has a margin of about ten in its time constant. No starve-line fault was entered (see `model-fault-filter-bypass.md` for the fault tried next).

Runs: `fit_dco.py deck detail` and `fit_dco.py detail` at band 5, fine 38, tt, on a copy of the tree with the two wire loads at 15 pF; `build/model/zintap_model signoff --fit F` with `settle_tau_s` and `settle_kick` set in copies of the CI run's fits.
