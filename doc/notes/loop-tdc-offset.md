# TDC in the loop against the TDC bench's thresholds

The transistor loop at tt locked at cycle 16, with every TDC code of the last 10 cycles at 4 (`RUN_TAG=x2`, DCO with three tracking bits, schematic). Its phase error, the feedback's rising edge less the reference's at vdd/2 on the top level's `fb` and `ref`, went from 48.2 ps at the step to about 40 ps and stayed there:

| cycles | error | TDC code |
|---|---|---|
| 0 and 1 | 48.2 and 45.7 ps | 5 |
| 2 to 49 | 38.3 to 42.9 ps | 4 (q0 to q3 high) |

The TDC bench's threshold search on the same corner puts the eight thresholds at -61.3, -49.3, -37.4, -24.9, -12.2, +0.6, +14.1 and +26.6 ps at the same ports, so a feedback edge 40 ps late would read 8. In the loop the boundary between codes 4 and 5 lies between 42.9 and 45.7 ps instead of at -12.2 ps, about 56 ps later. The edges do not explain it: in the loop `ref` and `fb` rise in 76 ps and 74 ps (10 to 90%).

Two results follow. The loop's own lock point is about 40 ps from the edges that the bench aligns, so the bench's 50 ps step moves the loop by only a few picoseconds from its lock point, and the run shows little of the response that lock_typical and model_agreement are meant to see. The model's comparison takes the TDC bench's thresholds, sees the step as a full count of 8 and pulls in, and its phase error differs from the transistors' by 49 ps at cycle 29 (`model_error_pct = 98.19`).

The cause is not found. The TDC bench starts each query from an operating point, with the feedback held high past the window, while in the loop the TDC runs every cycle on the divider's short feedback pulse and on the top level's reference buffer. A threshold search made inside the loop's setting (periodic reference and feedback from the divider's output stage) would show which of these moves the thresholds. Until the two agree, the bench's step is taken from aligned edges, not from the TDC's centre.

Run: `CORNER=tt RUN_TAG=x2 bash bench/loop/run.sh`, table in `build/run/loop/tt_x2/loop.txt.cycles.csv`, thresholds in `build/run/loop/tt_x2/thresholds.txt`, comparison in `agreement.txt` there.
