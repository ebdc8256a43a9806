# Transistor loop does not lock at tt

The whole transistor deck at tt, with the logic in d_cosim and the preset of the loop bench (band 7, fine 30.5815), does not reach lock in 50 cycles. The bench fails in its measurement step, because the logic counts eight overflows, declares loss of lock and turns the output buffer off.

Phase error per cycle after the 50 ps step (ps): 17.6, -7.4, -34.6, -53.4, -201.8, -418.1, -541.8, -609.9, -759.3, -791.4, down to -871.7 at cycle 11, back to +155.7 at cycle 32, then a swing of about +/-250 ps with the TDC count between 0 and 8 and the fine code between 28 and 30 to the end. The fine code moves the right way (30.5 down to 28.0 while the feedback is early).

What the run shows:
- The first feedback period after the step is 25 ps short, so the DCO starts 0.13% fast (the preset deck gave 749.37 MHz at fine 30 and 750.46 MHz at fine 31).
- Three to six cycles after the release the feedback period is 148 to 216 ps short, so the DCO runs at 755 to 758 MHz, about 1% fast, while the code reads 30.2 to 30.3. The code alone cannot explain this. At the same time the divider starts counting, and the output buffer starts switching its 0.5 pF, neither of which happens before the release in the loop deck. In the preset deck both run from the start.
- The stand-in loop and every single-block swap but the DCO's lock on the same bench.

Not found yet: what moves the DCO by 1% after the release. The next runs are the DCO deck with the divider and output buffer switched on at a chosen time, and the loop deck with the DCO's code bits and `iref` probed across the release.

Run that showed it: `CORNER=tt bash bench/loop/run.sh`, 09:32 to 10:23.
