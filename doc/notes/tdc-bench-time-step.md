# TDC bench: decisions moved by the time step

The first threshold search ran every query with a 20 ps maximum step and took 5 min of CPU a run, far over the 90 s that a mismatch set of 63 runs allows. Raising the maximum step to 250 ps brought a query down to about 1 s, but the code widths of the nominal schematic then spread from 6.5 to 18.2 ps, against 10.3 to 13.9 ps with the small step. Searched alone, path 3 moved from -0.9 ps (20 ps step) to +6.3 ps.

The truncation-error control let the step grow across the sampling instant, so the latch decision was taken on a poorly integrated edge. We compared settings on the same netlist at tt, taking as reference a search with a 10 ps maximum step, `trtol=1` and `reltol=1e-4` (7.7 min of CPU). Paths 1 and 5 sat at -24.76 and +22.22 ps in the reference.

| settings (250 ps maximum step) | path 1 (ps) | path 5 (ps) |
|---|---|---|
| `trtol=1` | -26.51 | +24.46 |
| `trtol=1 reltol=3e-4` | -24.76 | +22.61 |

The bench keeps the 250 ps maximum step, which only acts in the idle part of the cycle, and sets `.options trtol=1 reltol=3e-4 klu`. The eight nominal thresholds then agree with the reference within 0.7 ps. Seen with `CORNER=tt bash bench/tdc/run.sh` and the same deck with changed options, on the schematic.
