# Transistor loop at tt with four tracking bits: no lock

With the DCO of four tracking bits and the logic built for them, the tt deck did not lock in 50 cycles (`CORNER=tt RUN_TAG=x3 bash bench/loop/run.sh`, schematic, 3363 s of CPU). The logic turned the output off near the end, so the window has no output edges, and the last 10 codes lie between 1 and 3.

The preset was found in one try (band 5, fine 33.5067, tracking step 0.1052 MHz), and the held codes ran 0.0040% slow in the loop deck. The TDC search gave a 9.22 ps step, so the preset gain was 10. The reference was moved at the end of its fall (`ref_high_min_ns = 10.014`).

| cycles | phase error | TDC code | fine code |
|---|---|---|---|
| 0 to 11 | +51.3 falling to +13.8 ps | 8 | 33.56 to 33.63 |
| 12 to 22 | +9.0, then -33.9 to -75.8 ps | 7, then 0 to 4 | up to 34.06, then down to 32.94 |
| 23 to 29 | +2.4 to +41.6 ps | 7 and 8 | 33.69 to 33.75 |
| 30 to 49 | -3.6 falling to -60.6 ps | 6 falling to 1 | 33.63 falling to 33.50 |

The loop pulls in from the step, overshoots to the bottom of the TDC range and back, and then drifts early by about 2.5 ps a cycle while the code falls from 6 to 1. A later cycle-by-cycle reading of the same run showed that the DCO follows the held preset within about 0.03 fine LSB, and that the drift comes from the integral left about 0.1 LSB high by the overshoot (see the note on the drift after the overshoot).

In this run the TDC read code 4 at about -34 ps and code 5 from -12 to -21 ps, against the TDC bench's thresholds of -37.8 ps and -27.6 ps for those boundaries, about 10 to 15 ps apart (see the note on the TDC offset for the larger gap at x2).

Run: `CORNER=tt RUN_TAG=x3 bash bench/loop/run.sh` with `LOOP_COSIM` set to a build of the tree's logic, table in `build/run/loop/tt_x3/loop.txt.cycles.csv`.
