# DCO bench: CPU time

The DCO bench took 545 to 750 s of CPU a corner before the code-activity points were added, against about 180 s in the plan. The divider was most of it. A 15 ns transient of the bench's circuit at tt, with its operating point, took 20 s with the divider and 4.3 s without it, although the divider only loads the DCO's output through its input inverter. With the divider replaced by its input inverter, band 7, fine 31 ran at 758.037 MHz against 758.000 MHz with the whole divider (5e-5, 0.03 fine LSB). The bench now loads the DCO with a kit inverter (inv_2) and 10 fF in place of the divider, and reads the band points over 15 cycles instead of 27.

The bench then prints `cpu_s` itself, for both decks and the measurements:

| Corner | cpu_s, ring NMOS 6 um | cpu_s, committed DCO |
|---|---|---|
| tt | 663 | 602 |
| ss | 618 | 577 |
| ff | 761 | 658 |

About 60 % of the time is the tuning deck (probe, 32 band points, three points near 750 MHz, two drift points) and 40 % the code-activity deck (five 92 ns runs and a 72 ns step). Every run shared the host with two other DCO benches and other work, which stretches CPU time by up to 1.6 times. The 32 band points cost about 5 minutes, of which about 1 s each is the operating point. The bench still misses the plan's 3 minutes. The next cuts would be the band points in one transient with the codes stepped every 30 ns instead of 32 operating points, and fewer cycles in the code-activity runs.

Runs: `CORNER=tt|ss|ff bash bench/dco/run.sh` on the schematic, and the 15 ns comparison in a copy of its tuning deck.

The code-activity deck has since grown to seven runs, and the bench now also runs the start-up
deck (about 10 s) and one operating point with `en` low. The two crossing runs below include
both, the other three neither. On a host shared with six other helpers the bench took:

| Run | cpu_s |
|---|---|
| tt (candidate DCO of the random jitter note, same DC point) | 708 |
| ss (same) | 774 |
| ff (same) | 879 |
| ss, 1.71 V, -40 °C (tree) | 675 |
| ff, 1.71 V, 125 °C (tree) | 794 |

At ss and ff this was over the 12 minutes a corner that CI allows the bench.

## Where the time went, and the cuts made

At tt the unchanged bench took 1174 s of CPU under `signoff sim`, on a host loaded to 10 to 13
runnable jobs on 8 cores. One band point is about 1000 time steps at 50 a cycle, and each step
takes about four Newton iterations over some 370 devices. The shares of the run were:

| Part | Share |
|---|---|
| probe and 32 band points | 47% |
| code near 750 MHz, with tracking code 15 and two fine codes up | 10% |
| drift points and the disabled current | 6% |
| code-activity deck, seven runs | 35% |
| start-up deck | 2% |

The cuts below leave the band points' reading alone, and shorten or drop only what other points
already give.

- The code-activity points are read over one toggle period, 30 to 50 ns, and end at 52 ns instead
  of 92 ns (the step run keeps its 72 ns). On the waveforms of the unchanged run at tt, the three
  20 ns periods of the old window gave ratios of 0.06231, 0.06276 and 0.06222 and fine toggle
  shifts of 0.024, 0.042 and 0.003 LSB, so one period reads these figures within the scatter from
  one period to the next, about ±0.4% on the ratio and ±0.02 LSB on a toggle, against limits of
  ±1.5% and 0.1 LSB.
- `trk_step_mhz` and `kdco_mhz_per_lsb` come from the held points of the code-activity deck, as
  the ratio already did, and the tuning deck no longer runs tracking code 15 and two fine codes up
  at the lock code. Both figures are now read after the bias lines settle, at fine 31 instead of
  the lock code, and `kdco_mhz_per_lsb` is the step from fine 31 to 32.
- Sources drive the code lines of the tuning deck, where every code is static, instead of kit
  buffers. The code-activity deck keeps buffers on the lines that toggle in some point (fine 0 to
  5 and tracking bit 0) and uses sources on the others, the same circuit for all its points. The
  buffers were a quarter of the devices. The band points moved by at most 5e-5.
- The probe runs at a 40 ps step instead of 20 ps. It only sets the first point's step and
  length. Through the predicted lengths that follow from it, band 0, fine 0 moved by 4e-4 at tt and
f_low by up to 5e-4.

Two further cuts were measured and not made:

- Shorter band points: at tt, 12 cycles instead of 15 would save a fifth of their time but lower
  f_low by 1.4% and f_high by 0.5%, because the ring still speeds up when it is read. That would
  ease the f_low row.
- `option bypass=1` took 37% off a band point but moved its frequency by -1e-3, a third of a fine
  LSB, and it would not cancel in the differences of the code-activity deck.

Stepping the band codes through one transient does not save time either: the model fit tried it
and found that a segment needs about 20 ns to settle, as long as a point from its own operating
point (`model-fit-cpu.md`).

| Corner | cpu_s before | cpu_s after | load (1 min) |
|---|---|---|---|
| tt | 1174 | 741 | 9 to 13 |
| ss | 1062 | 683 | 12 to 14 |
| ff | 1288 | 854 | 12 to 14 |

The figures that moved, before and after. The others printed the same value at every corner or
moved by one in the last digit, among them `f_high_mhz`, `settle_ns`, `drift_pct`, `power_mw`,
`disabled_ua` and every start-up figure.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| f_low_mhz | 390.59 | 390.44 | 435.97 | 435.96 | 461.12 | 460.91 |
| overlap_pct | 55.195 | 55.208 | 56.657 | 56.669 | 53.577 | 53.573 |
| band_step_mhz | 49.478 | 49.488 | 40.726 | 40.726 | 59.954 | 59.97 |
| fine_step_mhz | 1.6994 | 1.6995 | 1.4324 | 1.4322 | 2.0042 | 2.0042 |
| fine_span_bands | 2.156 | 2.157 | 2.207 | 2.206 | 2.095 | 2.095 |
| trk_step_mhz | 0.1098 | 0.1057 | 0.0828 | 0.0825 | 0.1415 | 0.1413 |
| kdco_mhz_per_lsb | 1.7654 | 1.6962 | 1.3186 | 1.3216 | 2.2535 | 2.2681 |
| trk_ratio | 0.0624 | 0.0623 | 0.0624 | 0.0624 | 0.0623 | 0.0623 |
| trk_shift_750_ps | 2.64 | 2.62 | 2.22 | 2.19 | 3.67 | 3.68 |
| toggle_fine_lsb | 0.023 | 0.0243 | 0.0268 | 0.0258 | 0.0422 | 0.051 |
| toggle_trk_lsb | 0 | 0.003 | 0.0002 | 0.0027 | 0.001 | 0.0035 |

At tt `trk_step_mhz` and `kdco_mhz_per_lsb` fell by 4%, since they are now read after the
settling and at fine 31, and at ss and ff they moved by under 0.7%. The toggle figures moved within
their scatter from one toggle period to the next. Every row held at each corner.

The bench is still well over the 3 minutes a corner of the plan. About half of what is left
is the band points, whose reading we kept, a third the seven code-activity runs, and the rest the lock
and drift points and the start-up deck.

Runs: `signoff sim signoff/zintap.toml dco --corner tt`, `--corner ss` and `--corner ff`, on the committed bench
and on the bench before these cuts, on the same shared host. The window and truncation figures
come from the waveforms of the runs before the cuts, and the bypass figure from a copy of the
tuning deck at band 7, fine 0.
