# Block benches at the crossings

The corners of the specification put the slow process at 125 °C and the fast one at -40 °C. We also ran the divider, output buffer, BB-PFD and TDC benches at the two crossings, slow transistors at -40 °C and fast ones at 125 °C, both at 1.71 V. These runs are outside signoff and were made once, on the schematic, with the netlists in the tree at the time of the run. The divider was also run with the input frequencies of the design review's failing cases (Review of the first loop, L9), 1.3 GHz at the cold slow crossing and 450 MHz at the hot fast one.

| Block | Case | Figure | Result | Run |
|---|---|---|---|---|
| divider | ss, 1.71 V, -40 °C, 1.07 GHz | first edge count 10 11 12 13 14 15 for N = 10..15, ratios 10..15, 1.3 GHz deck 10 and 15, delay 317.5 ps, 0.245 mW | pass | `make divider CORNER=ss VDD=1.71 TEMP=-40` |
| divider | ss, 1.71 V, -40 °C, 1.3 GHz | first edge count = N for N = 10..15, ratios 10..15, delay 316.5 ps | pass | same with `FREQ=1.3e9` |
| divider | ff, 1.71 V, 125 °C, 1.07 GHz | first edge count = N for N = 10..15, ratios 10..15, 1.3 GHz deck 10 and 15, delay 237.3 ps, 0.277 mW | pass | `make divider CORNER=ff VDD=1.71 TEMP=125` |
| divider | ff, 1.71 V, 125 °C, 450 MHz | first edge count = N for N = 10..15, ratios 10..15 | pass | same with `FREQ=450e6` |
| output buffer | ss, 1.71 V, -40 °C, kit latch | min_pulse_pct 44.41 | fail, mended (see the output buffer note) | `make outbuf CORNER=ss VDD=1.71 TEMP=-40` |
| output buffer | ss, 1.71 V, -40 °C, own latch | min_pulse_pct 49.83, gate_margin_ps 131.3, 1.553 mW | pass | same |
| output buffer | ff, 1.71 V, 125 °C, own latch | min_pulse_pct 49.72, gate_margin_ps 313.9, 1.606 mW | pass | `make outbuf CORNER=ff VDD=1.71 TEMP=125` |
| BB-PFD | ss, 1.71 V, -40 °C | bbpfd_errors 0 (up, dn and lead of the eight cases as expected) | pass | `make bbpfd CORNER=ss VDD=1.71 TEMP=-40` |
| BB-PFD | ff, 1.71 V, 125 °C | bbpfd_errors 0 | pass | `make bbpfd CORNER=ff VDD=1.71 TEMP=125` |
| TDC | ss, 1.71 V, -40 °C | step_ps 12.79, missing_codes 0, dnl_max_lsb 0.046, offset_ps 7.0 | pass | `make tdc CORNER=ss VDD=1.71 TEMP=-40` |
| TDC | ff, 1.71 V, 125 °C | step_ps 13.60, missing_codes 0, dnl_max_lsb 0.081, offset_ps 3.6 | pass | `make tdc CORNER=ff VDD=1.71 TEMP=125` |

The divider runs used the bench with a 20 ps time step and the release after the fourth input edge, before the final bench moved to 25 ps and the third edge. The output buffer runs of the own latch used a sweep of +/-140 ps at the source, and the rising en edges then covered -175 to +104.9 ps at the cold slow crossing. The TDC runs are the nominal threshold search only. Its mismatch set (`MC=1`) was not run at the crossings.

## Passives

`bench/common/env.sh` takes the resistor and capacitor corner from the process corner (low with ff, high with ss), and gives no way to choose them apart. None of the four blocks above contains a kit resistor or capacitor (their cw_* loads are plain capacitors), so that choice cannot move their figures, and no run with the passives against the transistors was made. The bias is the block where it matters. A variable such as `PASSIVES` (nom, low or high) in env.sh, applied after the corner's defaults, would allow ss transistors with low passives and ff transistors with high ones.

## DCO

The DCO bench was run once at each crossing on the DCO and bias block of the tree (the committed
netlists, with the filtered DAC reference), schematic, outside signoff. The resistor and
capacitor corner follows the process corner as above (high with ss, low with ff), so the bias
block's resistors sat at their high corner in the cold slow run and at their low corner in the
hot fast one. No run with the passives against the transistors was made, because
`bench/common/env.sh` cannot select it.

| Figure | ss, 1.71 V, -40 °C | ff, 1.71 V, 125 °C |
|---|---|---|
| f_low (MHz) | 415.6 | 438.0 |
| f_high (MHz) | 1002.4 | 1297.2 |
| overlap (%) | 56.8 | 53.9 |
| fine span (band steps) | 2.231 | 2.066 |
| tracking ratio | 0.0624 | 0.0623 |
| toggle fine 31/32 (fine LSB) | 0.056 | 0.052 |
| toggle tracking LSB (fine LSB) | 0.001 | 0.003 |
| settle after a code step (ns) | 6.09 | 6.81 |
| drift (%) | +3.61 | +2.50 |
| power (mW) | 2.70 | 2.44 |
| disabled supply current at 125 °C (uA) | 0.157 | 1.42 |
| starve node 1 us after enable (fine LSB) | 0.09 | -0.08 |
| starve node 2 us after enable (fine LSB) | 0.31 | 0.06 |
| peak supply current after enable (mA) | 6.99 | 12.91 |
| lowest codes at 125 °C not followed by the divider | 0 | 0 |
| cpu_s | 396 | 406 |

Every DCO row holds at both crossings except the drift at the cold slow one. There the code
near 750 MHz (band 9, fine 25) gives 754.3 MHz at -40 °C, 781.5 MHz at 27 °C (+3.61%) and
766.1 MHz at 125 °C (+1.57%), against the specification's 3%. The slow process bends most
between -40 and 27 °C, and the ss corner of signoff, at 125 °C, reads the same curve from its
other end (+2.03%).

Runs: `CORNER=ss VDD=1.71 TEMP=-40 bash bench/dco/run.sh` and `CORNER=ff TEMP=125 VDD=1.71 bash
bench/dco/run.sh`.
