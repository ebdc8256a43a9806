# Starve-line capacitor fault not caught through the fit

A circuit fault was wanted that moves a model row through the fit: a capacitor on the DCO's starve line far too large, so that the DAC settles slowly and the loop's latency grows. The starve line holds no capacitor of its own, only a wire load of 5 fF (`cw_bias_n`) beside about 10 pF of mirror and starving gates, so the fault was written as that wire load entered far too large. Each trial ran the model bench at tt on a scratch copy of the tree with the patched DCO (`CORNER=tt RUN_TAG=... NOISE=0 bash bench/model/run.sh`, schematic fit, model figures).

A first check with a plain 8 LSB step deck (the fit's stepped run alone, DCO of three tracking bits) showed that 10 pF on bias_n doubles the time that the step takes to reach 90% (from about 9 ns to 18 ns), while 10 pF on bias_p hardly changes it.

| cw_bias_n | fitted τ, κ | tracking step | result |
|---|---|---|---|
| 5 fF (clean, 22:18 UTC) | 4.0 ns, -1.31 | 0.0632 | every row met, bandwidth 1.07 to 1.33 MHz, lock 18.4 us |
| 45 pF (21:23 UTC) | 7.0 ns, -0.55 | 0.0593, against the mean fine LSB (before `model-fit-tracking-step.md`) | N = 12 disagrees with the linear transfer, so the bench fails as a run, not on a row |
| 90 pF (22:04 UTC) | 7.0 ns, -0.51 | 0.0629 | every row met, bandwidth 1.10 to 1.29 MHz, peaking 1.09 dB, lock 17.5 us |

Cause: the fit reads the step for 25 ns. A DAC slower than about 10 ns has not settled by the end of that window, so the tail that the fit takes as the settled value is low, and the fitted κ drops towards -0.5 rather than showing a long τ. The model then sees a DAC that is hardly slower than the clean one. In the model alone, on a tt fit with κ = -1.24 and an exact tracking step, τ = 20 ns raises the worst cold lock to 20.4 us, and τ = 40 ns makes every ratio disagree with the linear transfer.

Not fixed. A fault of this kind needs the fit to read the step for several times the slowest expected τ, or to take the settled value from the law of the held codes rather than from the tail, and either costs fit time. No fault entry was made.
