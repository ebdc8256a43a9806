# Loop preset search at ss: fine steps far from the mean

The loop bench takes its preset from one DCO transient: a band scan at fine 32, the fine slope between fine 16 and 48 at the band found, then pairs of adjacent codes, each timed over 100 periods, until the target lies between the two codes of a pair. At ss this search failed twice on the DCO as it stood before the DAC redesign (schematic).

Measured at ss, 1.71 V, 125 °C, 26.7 ps step:

| codes | frequency |
|---|---|
| band 11, fine 16 | 749.50 MHz |
| band 11, fine 48 | 799.78 MHz (mean step 1.57 MHz) |
| band 10, fine 32 | 732.68 MHz |
| band 10, fine 37 and 38 | 738.0 and 742.7 MHz |
| band 10, fine 45 and 46 | 748.2 and 748.1 MHz |
| band 10, fine 46 and 47 | 747.98 and 748.64 MHz |

Near fine 45 at band 10 one code moves the DCO by 0.6 MHz or less, and 45 to 46 runs backwards. The first search moved from band 11 (fine 16.3 by the mean slope) to band 10, where the mean slope predicted fine 37. Its pairs then stepped by the mean slope, or by the step within a pair, and never enclosed 750 MHz: the last pair put the target at fine 46.0 and then at 48.1 from a pair at 46 and 47.

Fix in the bench:
- the band found by the scan is kept unless the code there lies within 8 of a rail, and a new band gets its own slope,
- a pair that misses moves by the secant between the last two pairs (the mean slope at first), at least one code, up to four pairs.

The steps and the reversal are the DCO's own, and the DAC redesign of the first-loop review (L1) changes them. The bench's preset gain takes the local step of the pair at the preset codes.

Runs: `CORNER=ss RUN_TAG=b1 bash bench/loop/run.sh`, result in `build/run/loop/ss_b1/preset.result` and the meas lines of `preset.log`.

## Four-bit DCO with the filtered reference

At ss the search on the current DCO needed a second pair (`signoff sim signoff/zintap.toml loop --corner ss` in a copy of the tree). The fine slope at band 8 (fine 16 to 48, 1.292 MHz a code) put the low code at 29, but the target lay above both fine 29 at the top tracking code and fine 30 at tracking 0 (749.685 MHz). The secant then moved the low code to 30, where the target fell at tracking 3.74 (fine 30.2337, tracking step 0.0841 MHz). The search simulated 1060 ns of DCO instead of 580 ns.

The second pair times fine 30 at tracking 0 again, although the first pair's carry segment had just timed the same codes. Taking that value over when a pair moves by one code would save one 160 ns segment at ss, but it has not been made or run.
