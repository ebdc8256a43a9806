# Bias mirrors ran out of headroom with pfet_01v8

With pfet_01v8 (W/L 4/2) mirrors the threshold reference of zintap_bias never regulated at tt. Node y sat at vdd and the current was set by the supply across the PMOS diode, xn6 and xr2. A pfet_01v8 at L = 1 to 2 um needs about 1.3 V of source-gate voltage at 7 uA, against 0.84 V at minimum length, which leaves no room for the 0.5 V across xr2 at 1.71 V. The mirrors now use pfet_01v8_lvt (0.83 V at the same current and size). Seen at tt in a DC temperature sweep of the block with its output held at 0.9 V.
