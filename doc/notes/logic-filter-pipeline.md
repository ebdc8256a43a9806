# Logic: a register stage in the loop filter

The loop filter misses setup at the slow corner by about 17 ns (see `flow-filter-setup.md`), because the TDC decode, the product u = g·e, both shifts, two clamped sums and the sigma-delta run in the one ckr cycle between the edge that retimes q and the edge that loads the DAC code. We split the filter in two stages. The change is not merged, because with the extra cycle the logic bench misses checks that it passes today.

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

## Status

The single-stage filter stays in place. The two-stage filter with a 15-cycle alternation window meets setup on every filter endpoint after routing at the slow corner, and with g preset at acquisition it does better than the single stage over the 378 survey starts. It cannot be merged while the bench misses any of the cases above. Each of them turns on the g that acquisition and calibration start from, which the LMS sets, not on the filter.

With the g preset now in the LMS (1.5 times the band-search estimate as acquisition starts, and the calibration starting from that g), the two-stage filter passes the logic bench: 119 checks, 0 missed, 0 listed, latency 2 cycles (`RUN_TAG=pre2 bash bench/logic/run.sh` on a copy of the tree with the two-stage filter). The transistor loop and the model bench at every corner have not yet run with it, so the single-stage filter stays until they have.
