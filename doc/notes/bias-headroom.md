# Bias mirrors ran out of headroom with pfet_01v8

With pfet_01v8 (W/L 4/2) mirrors the threshold reference of zintap_bias never regulated at tt. Node y sat at vdd and the current was set by the supply across the PMOS diode, xn6 and xr2. A pfet_01v8 at L = 1 to 2 um needs about 1.3 V of source-gate voltage at 7 uA, against 0.84 V at minimum length, which leaves no room for the 0.5 V across xr2 at 1.71 V. The mirrors now use pfet_01v8_lvt (0.83 V at the same current and size). Seen at tt in a DC temperature sweep of the block with its output held at 0.9 V.

The same loop later sat close to its limit at ss, -40 °C. There y rose to 1.52 V at a 1.7 V supply, because the follower xn6 carries body effect with its source at x (about 0.6 V), and the current fell by 8 % between 1.7 and 1.6 V. xn6 is now an nfet_01v8_lvt (8/1), which brings y down to about 1.35 V, and the PMOS units went to 8/4 to lower the supply sensitivity from about 14 %/V to 6 %/V at tt. Seen in DC supply sweeps of the block (1.6 to 2.0 V) at ss, -40 °C and at tt.
