# Threshold reference oscillated after a fast supply ramp

After a 10 ns supply ramp at ss, 125 °C and 1.98 V the threshold-referenced half of zintap_bias settled into a limit cycle instead of its operating point. Node x swung between 0.24 V and 0.55 V, the start-up device xs6 was switched on and off every cycle, and the mean output current was 8 % low (17.1 uA against 18.5 uA). The same loop started from its DC operating point stayed still, so a DC or slow-ramp check alone did not show it. sf at 125 °C and 1.98 V showed the same, and trapezoidal integration showed a small persistent ring on iref_dco at tt.

The loop through xn5, xn6 and the xp5/xp6 mirror had no dominant pole. A gate capacitor on the high-impedance node y (xcy, nfet_01v8 8/8, about 0.5 pF) now sets one. A start-up matrix at tt, ss, ff, sf and fs, -40 and 125 °C, 1.62 and 1.98 V, 10 ns and 1 ms ramps, and a late en at 1.71 V settles within 0.01 % of the DC solution in every case, with trapezoidal integration. The run that showed it was a transient of the block with a 4/1 pfet_01v8 diode load and gear integration.
