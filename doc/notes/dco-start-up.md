# DCO start-up through the filtered reference

`bench/dco/startup.sh` runs the bias block and the DCO with the output buffer from `en` low, at
band 7, fine 30, with `ring1` held low by a kit nfet so that the starve node can be read without
the ring's ripple and with a long time step. The DC solution with `en` high is the reference.
It prints the error of the starve node `bias_n` 1, 2 and 4 us after enable, in mV and in fine
LSB (the step of `bias_n` from fine 30 to 31), and the peak supply current of the DCO and the
bias block after enable. The DCO bench runs it at the end (figures `startup_*`, about 10 s of
CPU), and `SHORT_DISABLES` (in ns) adds runs that start enabled, take `en` low for that long,
and enable again.

## Start from disabled

| Corner | 1 us (LSB) | 2 us (LSB) | 4 us (LSB) | Peak supply (mA) | Fine LSB (mV) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 0.10 | 0.33 | 0.56 | 13.1 | 0.116 |
| ss, 1.71 V, 125 °C | -0.05 | 0.01 | 0.24 | 9.96 | 0.147 |
| ff, 1.89 V, -40 °C | 0.33 | 0.67 | 0.54 | 18.5 | 0.097 |
| ss, 1.71 V, -40 °C | 0.09 | 0.31 | 0.57 | 6.99 | 0.101 |

From 1 us after enable the starve node is within 0.7 fine LSB at every corner and at the cold
slow crossing, where `xfilt_en` and `xfilt_sw` have the least overdrive. The slow remainder is
the bypass's channel charge as it fades, which the loop follows. The peak current flows in the
first 100 ns, while the gate line rises from vss and every DAC cell is fully on. It is 18.5 mA
at ff, about ten times the settled current, for well under a microsecond.

## Short disables

A disable of three to five ckr cycles holds `en` low for 20 to 60 ns. The table gives the
starve node's error after the second enable, in fine LSB.

| Corner | en low | 1 us | 4 us |
|---|---|---|---|
| tt | 20 ns | 713 | 483 |
| tt | 40 ns | 359 | 206 |
| tt | 60 ns | 22 | 12 |
| tt | 320 ns | 0.10 | 0.56 |
| ss | 20 ns | 618 | 433 |
| ss | 40 ns | 526 | 349 |
| ss | 60 ns | 232 | 137 |
| ss | 320 ns | -0.04 | 0.24 |
| ff | 20 ns | 694 | 416 |
| ff | 40 ns | 148 | 73 |
| ff | 60 ns | 2.0 | 1.2 |
| ff | 320 ns | 0.35 | 0.55 |
| ss, -40 °C | 20 ns | 643 | 468 |
| ss, -40 °C | 40 ns | 500 | 338 |
| ss, -40 °C | 60 ns | 204 | 119 |
| ss, -40 °C | 320 ns | 0.09 | 0.56 |

This confirms the design review's estimate. A disable of 20 to 60 ns leaves the starve node
up to 90 mV high, with the DCO far above its frequency, and it recovers through the filter
resistor over tens of microseconds, past the specification's cold start. At tt, 20 ns of `en`
low take the gate line from 0.62 V to 0.06 V through `xfilt_pre`, while the minimum `xkick_up`
recharges `kick` only to 0.75 V. After the enable the bypass fades as `kick` ramps down from
there, and 1.2 us later the line has reached only 0.24 V. From 320 ns the start is as from a long
disable. Either the logic must hold `dco_en` low for at least about 320 ns, or the DCO must
restore `kick` within the shortest disable (a wider `xkick_up`) and pull the line down no
faster than it can restore it. Neither has been tried.

## Runs

`CORNER=tt SHORT_DISABLES="20 40 60 320" bash bench/dco/startup.sh`, the same at `CORNER=ss`
and `CORNER=ff`, and at `CORNER=ss TEMP=-40`, on the tree's DCO, schematic.
