# TDC: feedback path out of the search window

The feedback clock was first taken from the loaded node of the feedback delay stage through two fast inverters, without the long-channel inverter that every reference path has. The search at tt then stopped with "a threshold lies at the edge of the +-200e-12 s window": paths 0 to 4 sat at +141 to +195 ps and paths 5 to 7 beyond +200 ps.

The long-channel inverter driven by a slow edge is the slowest stage of a path, so leaving it out of the feedback side made the sampling clock about 180 ps early. The feedback side now repeats the reference path exactly (pre-buffer, unequal-drive stage with the same gate load, the same long-channel inverter) and then generates clkb and clk. The extra clock inverters are paid for by a stronger feedback pull-down (w = 30 um against 7.4 to 19.3 um in the paths), which put the mean threshold at +2.1 ps. Seen with `CORNER=tt bash bench/tdc/run.sh` on the schematic.
