# Random jitter estimate over the limit at tt

The estimate of integrated jitter at 750 MHz, 10 kHz to 25 MHz, is 69.9 ps rms at tt against the specification's 15 ps (first attempt, DCO with switched DAC cells, loop bandwidth 0.6 MHz at N = 15). This is a model figure on the tt fit of the schematic blocks, with the free-running DCO's phase noise and the TDC noise from the noise estimate (`bench/noise/run.sh`, schematic, from .noise and simulated sensitivities, `build/fit/tt/noise.json`). It is an estimate.

| Source | Transfer | ps rms |
|---|---|---|
| DCO phase noise | 1 - H | 69.9 |
| TDC quantization, 12.2 ps step | H | 0.8 |
| tracking sigma-delta | 1 - H | 1.0 |
| TDC noise, 0.15 ps rms | H | 0.04 |
| all | | 69.9 |

The DCO dominates. Its free-running phase noise is -78 dBc/Hz at 1 MHz and -55 dBc/Hz at 100 kHz, falling at about 25 dB a decade below 1 MHz, which is flicker noise up-converted by the ring. The plan's budget assumes 8 ps from the DCO. In the first attempt the closed loop at N = 15 had a bandwidth of 0.6 MHz at tt because of the DCO's code overshoot (`model-corner-lock.md`), so the DCO's noise between 100 kHz and 1 MHz is only partly suppressed; the output peaks at -70 dBc/Hz near 200 kHz (`doc/plots/phase_noise_tt.png`). A loop of 1.0 MHz would take off part of it, but not a factor of four.

Second attempt: on the fit of the DCO with steering DAC cells (`build/fit/tt_fast.json`) the loop at N = 15 has 1.15 MHz, and the same noise file gives 60.8 ps (DCO 60.8, sigma-delta 1.5, quantization 0.9, TDC noise 0.04 ps). The noise file was made on the earlier DCO, so a new noise estimate on the present DCO is still to run. A signoff run of the model bench at tt (its own fit and noise estimate) gave 69.0 ps.

The fix belongs to the DCO: less flicker noise in the ring (longer devices, lighter starving, as the plan's oscillator notes say) and a loop bandwidth at its design value. No change is made here.

Runs: `make model CORNER=tt` with `build/fit/tt/noise.json` from the noise estimate; `build/model/zintap_model signoff --fit build/fit/tt_fast.json --noise build/fit/tt/noise.json --psd build/run/model/tt/phase_noise.txt` and `bash bench/model/plot.sh build/run/model/tt/phase_noise.txt doc/plots/phase_noise_tt.png` for the plot of the second attempt; `signoff sim signoff/zintap.toml model --corner tt`.
