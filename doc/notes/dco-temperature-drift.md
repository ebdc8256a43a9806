# DCO: drift over temperature at fixed codes

At tt the code that gives 750 MHz at 27 C gave about 606 MHz at -40 C and 854 MHz at 125 C in
the first full bench run, and the drift point at -40 C fell outside the bench's fixed window, so
the bench stopped on a failed measurement. The bench now sizes the drift windows for -30% to
+30% and prints the larger deviation as drift_pct.

With the final DCO the same run gives 682 MHz at -40 C and 815 MHz at 125 C (drift_pct = -9.3).
Most of this is the DCO's own. With an ideal 20 uA sink in place of zintap_bias, band 7, fine 33
runs at 685.2 MHz at -40 C, 752.6 MHz at 27 C and 816.7 MHz at 125 C, about +0.1% per kelvin
at a fixed current. To hold the frequency within the ±3% of the architecture (section
Temperature) the bias current must fall with temperature by about the same amount: 1.10 times
its 27 C value at -40 C and 0.92 times at 125 C.

Seen with `CORNER=tt bash bench/dco/run.sh` and, for the fixed current, the same deck with the
bias replaced by a 20 uA source.
