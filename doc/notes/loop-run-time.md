# Loop bench run time

The first loop bench took 18 minutes of one core for its preset search (three to five DCO runs) and 59 for the closed loop at tt, against the 30 minutes a corner that the plan allows. Its DCO runs and its loop also used different step limits over their course, and a step that changes inside a run moves the DCO by up to 0.25 fine LSB, which shifts the lock point away from the preset.

## What the bench does now

- One DCO transient gives the preset. Its control block sets the codes through DC sources behind the kit buffers, times each segment with `meas`, and chooses the next codes itself: a band scan at fine 32, the fine slope from fine 16 to 48, then pairs of adjacent codes, each over 100 periods, until the target lies between them.
- One step limit, 26.7 ps (50 points a 750 MHz cycle), for the preset and the whole loop, set once in `bench/loop/run.sh` (`TMAX`).
- The loop runs once, stops at the first feedback edge after the release, moves the reference and resumes (unchanged).
- The preset gain comes from the TDC bench's threshold search at the corner, which costs one to two minutes.
- The bench prints `cpu_s`, the CPU of its own script and of every process it waited for, and `wall_s`.

Measured with other runs on the machine (load average 8 to 9 on 8 cores):

| run | preset | loop and the rest | cpu_s |
|---|---|---|---|
| stand-in loop at tt, old bench (13.3 ps, four DCO runs) | | | 949 (time) |
| stand-in loop at tt, this bench | 1 min | 12 min | 830 |
| transistors at tt (steering DAC), preset 840 ns in one pair | 14 min | over 55 min, not finished | |
| transistors at ss (steering DAC), preset 1.56 us in three pairs | 28 min | not finished | |

The step limit of 50 points a cycle holds only if a rerun of the locked window at 200 points a cycle moves the TIE by less than 5 ps. That rerun needs a locked transistor run and has not been made yet, so the figure `tie_schematic_pp_ps` is taken at 50 points a cycle without that check. If the rerun moves the TIE by 5 ps or more, `TMAX` becomes 13.3 ps.

The DCO deck is the larger share of the preset: on this host a nanosecond of the transistor DCO with its loads costs about one second at 26.7 ps. The next cuts are a shorter band scan (two bands and the slope segments), and driving the bus inputs of the logic without kit buffers, which the verification plan does not ask for.

Runs: `CORNER=tt RUN_TAG=behavioural BEHAVIOURAL="..." bash bench/loop/run.sh` (stand-ins), `CORNER=tt RUN_TAG=b1 bash bench/loop/run.sh` and `CORNER=ss RUN_TAG=b2 bash bench/loop/run.sh`.
