# Logic: a register stage in the loop filter

The loop filter misses setup at the slow corner by about 17 ns (see `flow-filter-setup.md`), because the TDC decode, the product u = g·e, both shifts, two clamped sums and the sigma-delta run in the one ckr cycle between the edge that retimes q and the edge that loads the DAC code. We split the filter in two stages, and lowered the LMS's target g·K from 1.5 to 1.41 so that the extra cycle of latency keeps the bandwidth inside the specification's limit.

## Structure

The first stage decodes the sample and registers the proportional step, the integral step and the swing events (halving, inward and outward crossings, high gear) as `prop_q`, `step_q`, `halve_q`, `inward_q`, `outward_q` and `high_q`. The sign and gear logic stay in this stage, so their timing against the samples does not change. A load or a forced code clears the stage.

The second stage forms the integral and the code from registers only. The code is the new integral plus `prop_q`, as in the single stage, so the proportional and the integral paths each gain one cycle. Every candidate is its own sum from registers (the plain step, both clamps, the three halving targets, the calibration hold), and the flags select one. Hold and inject act on this stage directly, so the calibration's step timing is as before. At a halving the slip decision and the code are taken in code units to keep their sums short, so the code can sit one code unit off the target for that cycle, while the integral takes the exact target. The sigma-delta takes its carry from the registered code, so the fraction below the tracking DAC lags the rest of the code by one more cycle.

| Path | Latency from the retiming edge |
|---|---|
| proportional, to the DAC code | 2 ckr cycles (was 1) |
| integral, to the DAC code | 2 ckr cycles (was 1) |
| sigma-delta fraction | 3 ckr cycles (was 1) |
| calibration inject | 1 ckr cycle (unchanged) |

The decode no longer feeds a multiplier. The multiples g, 2g, 3g and 4g and their negatives are formed from the gain register, and the error selects one.

## Timing

Setup at the slow corner was read with OpenSTA on the synthesized netlist (ss, 100 °C, 1.60 V, 5% late derate, no wires), from the flow's `make synth` with the project's configuration and constraints.

| Version | Worst filter path | Slack (ns) |
|---|---|---|
| single stage | q to `dac_q` | -17.0 |
| two stages, first cut | `integ` through the slip decision to `integ_mark` | -7.7 |
| code from the old integral, selected multiples, parallel halving targets, carry from the registered code | `integ` to `integ_mark` | +0.4 |
| code from the new integral, by selection | `halve_q` through the step mask to `code` | -0.5 |
| candidates picked by multiplexers | slip decision ahead of a shared adder | -1.9 to -3.0 |
| candidates picked by masks, clamps as bit tests | inject (`u_lms.gain_acc`) to `hold_base` | +0.2 |

Two synthesis effects cost most of the attempts. Yosys shares one adder among sums that feed a multiplexer and moves the selection ahead of it, which put the slip decision in front of a 25-bit ripple adder. A `keep` attribute did not prevent it, and an AND-OR selection does. A comparison against INTEG_MAX or 16383 is built as a subtraction, so the clamps are written as tests of the top bits.

In the last version the filter's own sums keep 0.9 ns or more. The worst filter endpoint starts in the LMS, where `inject` is the product of `gain_acc` and 85, and reaches `hold_base` with 0.2 ns to spare. Registering that product in the LMS would take it off the path.

The flow with the two-stage filter (`bench/flow/run.sh` with one core, in its own work folder) gave the figures below after the clock tree and the repair that follows it, read at the slow corner with placement parasitics.

| Endpoint | Slack after the tree and its repair (ns) |
|---|---|
| `u_filter.hold_base` (from `integ`) | +0.10 |
| `u_filter.dac_q` | +0.23 |
| `u_filter.code` | +0.29 |
| `u_filter.integ`, `integ_mark` | +0.84 |
| `u_filter.step_q`, `prop_q` (from q) | +6.8, +8.7 |
| `u_lms` | +0.46 |
| `bus_rdata` ports (register read) | -2.46 |

After routing (0 DRC violations, 5829 cells, 51,100 µm², 11.1 mW) the slow corner with the routed parasitics gives +0.13 ns at `hold_base` (from `inject`), +0.59 ns at `code`, +0.97 ns at `dac_q`, +1.06 ns at `integ` and +0.94 ns in the LMS. The design's worst setup slack is -2.47 ns at the slow corner and -0.96 ns at the fast corner, both on the 16 `bus_rdata` ports. Hold slack is +0.06 ns.

The register read is a path from the bus address port to the data port through the read multiplexer. Its input and output delays of 10 ns each leave none of the 20 ns period for the multiplexer, so it fails with any filter.

## Loop behaviour

The model (`zintap_model signoff --fit ideal`, a straight DCO law, no transistor fit) shows the extra cycle in the closed loop as expected. The bandwidth rises because the closed-loop bandwidth lies further above the crossover with more delay.

| Logic | Delay (reference periods) | Bandwidth (MHz) | Peaking (dB) | Cold lock (µs) |
|---|---|---|---|---|
| single stage | 1.5 | 1.05 to 1.24 | 1.32 | 14.6 |
| two stages, g preset at acquisition | 2.5 | 1.31 to 1.44 | 1.25 | 14.1 |

Acquisition suffers more. Until the calibration loads the band search's estimate, the loop acquires at the reset value g = 1. For the plants of highest gain (TDC step 7 ps, DCO gain ×1.35) that is about 8 times the target g·K, so Kp·g·K is about 0.7 in the low gear. With 1.5 periods of delay the loop rings but settles. With 2.5 periods it limit-cycles at ±48 ps, never counts 16 samples in range, and leaves acquisition only at the 511-cycle limit. With the first cut the mean acquisition also took 60% longer.

The logic bench (`bench/logic/run.sh`, 117 checks, latency expected as 2) and its survey mode (378 cold starts over TDC step, DCO gain, N and target position) were run on each version. A survey start fails when it does not lock, locks after 20 µs, or ends with g more than 20% from ideal.

| Version | Bench misses | Survey fails | Mean acquisition (cycles) |
|---|---|---|---|
| single stage | 0 | 8 | 200 |
| two stages, code from the old integral | 12 | 75 | 325 |
| two stages, code from the new integral | 5 | 61 | 287 |
| same, alternation window 15 cycles | 5 | 27 | 261 |
| same, g preset to the estimate at acquisition | 2 | 4 | 245 |
| same, g preset to twice the estimate | 1 | 4 | 231 |
| same, and the calibration starting from the preset g | 1 | 2 | 231 |

The alternation window is the gap between two reversals of sign below which the high gear steps down. With the extra cycle a limit cycle about zero phase is slower, and a window of 15 samples catches more of them. Windows of 10 and 12 gave 29 and 7 survey fails with the preset.

The g preset is a change in the LMS and the sequencer, which load the estimate as acquisition starts rather than as calibration starts. Alone, with the single-stage filter, it gives 5 bench misses. With the two-stage filter the misses left are these:

- `lms_fail.g_below_rail` (preset to the estimate). The TDC step of 1.33 ps leaves a range of ±5 ps. At g = 0.1 the low gears cannot pull a phase error of 37 ps back into range within 8 overflows, so the loop alternates between the middle and the high gear and never centres for a calibration step.
- `spread.n11_tdc21_dco1.00` (preset to the estimate) and `spread.n15_tdc21_dco0.70` (preset to twice the estimate). The calibration restarts from the estimate, which is 0.54 of ideal at a TDC step of 21 ps. The loop then holds a static phase error of 2 to 3 codes with a residual frequency error, the SETTLING timeout counts each wait as an update, and the 24 updates run out with g at 0.54 of ideal.
- `spread.n11_tdc7_dco1.35` (calibration starting from the preset g). From 3.4 times the ideal g the LMS converges at 1.27 of ideal, past the bench's 20%.

The high gear's step of 1/8 fine LSB a cycle is unchanged, so one cycle's kick still moves the phase by less than the TDC range at every corner (design review L16). The relock cases at ff (80 ps a fine LSB, 7 ps TDC step) pass with the two-stage filter and the preset.

## Model bench with the gear fixes

With the gear fixes of `logic-gear-entry.md` and `logic-gear-before-lock.md` in both versions, the logic bench passes with either filter (124 checks, 0 missed; 2 listed misses with one stage, 0 with two). The model bench at tt (`signoff sim signoff/zintap.toml model --corner tt` on a copy of the tree with the two-stage filter, then the model binary on the same fit with the single-stage logic) gives the figures below. Both runs end in the model's disagreement with its linear transfer, which the single stage shows at every ratio and the two stages at N = 10 only.

| Filter | Delay (reference periods) | Bandwidth (MHz) | Peaking (dB) | Cold lock (µs) |
|---|---|---|---|---|
| single stage | 1.5 | 1.123 to 1.593 | 1.05 | 16.5 |
| two stages | 2.5 | 1.272 to 1.811 | 1.09 | 14.8 |

The two-stage filter misses the specification's upper bandwidth of 1.8 MHz by 0.011 MHz at N = 11. There the LMS converged at g·K = 1.77 against its target of 1.5, with the same g under both filters, and the extra cycle raises that ratio's bandwidth from 1.59 to 1.81 MHz. The miss therefore comes from the LMS's spread of g·K (the design review's row N6) as much as from the filter.

## Lower LMS target

The LMS's target is set by its step, g·STEP_CODE/256 fine LSB for 6 cycles, which moves the phase by 3 TDC codes at the target. We tried three smaller targets with the two-stage filter, keeping the comparison with 6 codes and scaling the band search's estimate (ESTIMATE) with the target. The logic bench's ideal g follows the target. The model figures are from the model binary on the tt fit above and on the ss and ff fits of the clean-clone CI run.

| STEP_CODE | Target g·K | Logic bench misses | Model bandwidth at tt (MHz) | Model at ss, ff (MHz) | Peaking, worst (dB) | Cold lock, worst (µs) |
|---|---|---|---|---|---|---|
| 85 | 1.50 | 0 | 1.272 to 1.811 | not run | 1.09 (tt) | 14.8 (tt) |
| 98 | 1.31 | 3 | 1.021 to 1.590 | 1.028 to 1.307, 0.880 to 1.294 | 1.36 | 19.9 (ff) |
| 94 | 1.36 | 1 | not run | not run | | |
| 91 | 1.41 | 1, then 0 | 1.149 to 1.725 | 1.100 to 1.412, 1.206 to 1.330 | 1.30 | 19.5 (ff) |

The misses at 1.31 were release_early_ff_late60 (loss of lock), lms_fail.g_below_rail (24 updates spent with g at 0.13, not at the rail) and model.cold_n15_tdc21_dco0.70 (no lock in 20 µs). At 1.36 release_early_ff_late60 still missed. At 1.41 only lms_fail.g_below_rail missed. There the loop limit-cycled at about ±27 ps in ACQUIRE against a TDC range of ±5 ps, as described above for that case, and raising the case's GAIN from 7 to 8 restores the start at twice the target, after which it passes.

The model's start in tracking at N = 15 from 50 ps late with the loop bench's preset g (`zintap_model step`, g for the target from the fit's mean fine step and TDC step) locks 20, 29 and 34 cycles after the release at tt, ss and ff with STEP_CODE 91.

The step size is now registered in the LMS, so that the product of g and STEP_CODE is no longer on the path from inject to the filter's hold_base. g does not change within 4 cycles of a step, so the register does not change the steps.

The flow of that logic (see `flow-filter-setup.md`) then failed setup in the LMS itself, from count_step through the table of ESTIMATE / count_step and the product with GAIN to gain_acc, at -0.60 ns after global route. The product is now registered too. count_step is set two search steps before the preset is taken, so the register changes no result, and the logic bench gives the same figures case by case. With it the worst setup slack of the synthesized netlist at the slow corner, after the floorplan's repair, is +1.40 ns at the filter's hold_base, against -0.011 ns before (`make floorplan` in $FLOW_HOME with this configuration).

## Status

The two-stage filter is in the logic with STEP_CODE 91 (g·K target 1.41). The logic bench passes with 146 checks, 0 missed and 2 listed (two survey starts, 20.64 µs and g at 1.20 of ideal), latency 2 cycles (`RUN_TAG=t14 bash bench/logic/run.sh`). The model rows were read from the model binary as described, not from a sign-off run, and every model run still ends in the model's disagreement with its linear transfer at one or two ratios. The flow's figures with this logic are in `flow-filter-setup.md`.
