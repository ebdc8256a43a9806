# Loop preset: tracking step and reference step

## Preset fraction

The loop bench used to time two adjacent fine codes at tracking 0 and put the target between them as if each tracking step were exactly 1/2^T of that pair's step. With the tracking step at 0.126 to 0.132 of a fine LSB (three bits), the preset came out fast by up to 0.047 fine LSB at ff. In the model a 50-cycle run at ff with the bench's gain locks only from a preset within about -0.01 to +0.03 fine LSB, and the held-code check of 0.05% (about 0.2 fine LSB) cannot see such an error. In the last CI run the ss loop ended with every TDC code of the last 10 cycles at 1, a standing error of three codes, with the held codes 0.026% fast.

The preset search now times the tracking DAC itself. At the low fine code it times tracking 0 and the top tracking code, 100 periods each, which gives the tracking step there. The target is put within one tracking step:

- below the top code, u = (f_target - f_low) / step tracking steps above the low code,
- above it, the next fine code at tracking 0 is timed as well, and u is interpolated between the top code and that code, since the carry need not be one tracking step.

The fraction is low + u / 2^T, and the number of tracking bits T comes from the deck's code list. A try whose target lies more than 0.02 fine LSB below the low code, or beyond the next code, moves the low code and tries again, up to four times.

The bench prints `preset_error_pct` and `preset_offset_pct`, the DCO timed over at least 100 periods at the held preset codes in the loop deck, with the logic's sigma-delta running, against N·f_ref.

| run | DCO | band, fine | tracking step | step × 2^T / mean fine step | tries |
|---|---|---|---|---|---|
| tt, `RUN_TAG=x2` | three tracking bits | 5, 33.5689 | 0.2129 MHz | 0.999 | 1 |
| tt, `RUN_TAG=x3` | four tracking bits | 5, 33.5067 | 0.1052 MHz | 0.989 | 1 |
| ff, `RUN_TAG=x3` | four tracking bits | 3, 32.0223 | 0.1301 MHz | 0.989 | 1 |

The mean fine step is taken from fine 16 to 48 at the preset band, so the ratio also holds the fine DAC's own curvature. In each run the target fell below the top tracking code, so the next fine code was not timed.

## Reference step

The bench moves the reference at the first feedback edge after the release. With the new divider that edge can come while the reference is high, and moving the pulse at once cuts the high time to about 3.3 ns and gives ckr an early edge (review finding N5). If the edge comes just before a reference edge, moving at once also drops that edge.

The deck now waits for the end of the first fall of the reference source after the feedback edge and moves the pulse there, so the reference edge nearest the feedback edge is kept and no high time is cut. A deck whose move would come later than the new rising edge stops with `step_ok = 0`. The bench prints `ref_high_min_ns`, the shortest reference high time, and `ckr_period_min_ns`, the shortest ckr period, from two cycles before the step to three after it.

Runs: `CORNER=tt RUN_TAG=x2 bash bench/loop/run.sh`, and `CORNER=tt|ff RUN_TAG=x3 bash bench/loop/run.sh` with the four-bit DCO (schematic), figures in each run folder's `preset.result` and the bench's output.

## Search time

The preset search simulated 580 ns of DCO for one try (50 ns from the operating point, four band points of 30 ns, two slope points of 45 ns and two 160 ns points of 100 periods each), about 640 s of CPU at tt on a loaded host. It is now shorter:

- The first point settles for 30 ns from the operating point.
- The band scan times bands 10 and 5, 24 ns each. Band 15 is timed only when the target lies above band 10, and band 0 only below band 5.
- The slope points are 38 ns, 20 ns of settling and 12 periods.
- The low code at tracking 0 and the top tracking code are timed over 50 periods each, 100 in all, with 25 ns of settling after the jump from the slope's codes and 12 ns after the step to the top code.
- A target that lies above the next fine code starts the next try at that code, whose point at tracking 0 the carry has already timed.
- The search also prints the running mean of the ring's reservoirs over its last point, which the loop deck takes as initial conditions (see the note on the loop deck's lead-in).

| run | DCO simulated | fraction | tries |
|---|---|---|---|
| tt, the search as it was | 580 ns | 27.1222 | 1 |
| tt, the shorter points, band 0 timed | 634 ns | 27.1210 | 2, through the carry |
| tt, in the sign-off loop bench | 544 ns | 27.1225 | 2, through the carry, the second reusing it |
| ss, bands 10 and 5 only | 332 ns | 30.2287 | 1 |
| ff, in the sign-off loop bench | 380 ns | 22.4364 | 1 |

At tt the target lies two tracking steps above fine 27, and the straight line through fine 16 and 48 puts it at 26.9, so the first try lands one code low and the carry is timed. With one try the search is 332 to 380 ns, 57 to 66% of the old one, and the fraction agrees with the old search within 0.0015 fine LSB at tt. It is not halved: the 100 periods at the codes around lock are 178 ns of it, and we kept them.

Runs: the preset deck of `bench/loop/deck.py` alone with the header and netlist of `bench/common/env.sh` at tt and ss (schematic), and `signoff sim signoff/zintap.toml loop --corner tt,ff`.
