# Transistor loop does not lock at tt

The whole transistor deck at tt, with the logic in d_cosim and the preset of the loop bench (band 7, fine 30.5815), does not reach lock in 50 cycles. The bench fails in its measurement step, because the logic counts eight overflows, declares loss of lock and turns the output buffer off.

Phase error per cycle after the 50 ps step (ps): 17.6, -7.4, -34.6, -53.4, -201.8, -418.1, -541.8, -609.9, -759.3, -791.4, down to -871.7 at cycle 11, back to +155.7 at cycle 32, then a swing of about +/-250 ps with the TDC count between 0 and 8 and the fine code between 28 and 30 to the end. The fine code moves the right way (30.5 down to 28.0 while the feedback is early).

What the run shows:
- The first feedback period after the step is 25 ps short, so the DCO starts 0.13% fast (the preset deck gave 749.37 MHz at fine 30 and 750.46 MHz at fine 31).
- Three to six cycles after the release the feedback period is 148 to 216 ps short, so the DCO runs at 755 to 758 MHz, about 1% fast, while the code reads 30.2 to 30.3. The code alone cannot explain this. At the same time the divider starts counting, and the output buffer starts switching its 0.5 pF, neither of which happens before the release in the loop deck. In the preset deck both run from the start.
- The stand-in loop and every single-block swap but the DCO's lock on the same bench.

The same happens at the other corners. At ss the first feedback period after the step is about 720 ps long (the DCO 3.5% slow against its preset) and at ff about 170 ps long (0.8% slow), and neither locks.

Not found yet: what moves the DCO away from its preset code once the loop runs. One difference stands out. The preset deck holds the codes still, while in the loop the sigma-delta toggles the tracking LSB every cycle, and the fine bits move with the filter. Charge that the DAC switches couple into the high-capacitance starving lines at each toggle could shift the DCO's mean frequency, and the stand-in DCO has no such path, which would explain why the stand-in loops lock. A first check supports this. In the DCO deck at tt, band 7, fine 30, the DCO runs at 749.857 MHz with the tracking code held at 4 and at 750.788 MHz with it toggled between 4 and 5 every 20 ns, where half a tracking step (+0.07 MHz) is expected. The switching alone moves the mean by about 0.8 fine LSB, which matches the 0.13% of the first cycles at tt. Larger moves of the fine bits in acquisition would move it further. The next steps are DAC cells that steer their current between two paths instead of switching it off, so that the starving lines see a constant load, and the loop deck with the DCO's `sum`, `bias_n` and `bias_p` probed across the release.

Run for the check: the loop bench's DCO deck (`bench/loop/deck.py dco`) at tt with segments `7:30:4:200e-9` then ten pairs `7:30:5:20e-9,7:30:4:20e-9`, frequencies from `zmeas period`.

Runs that showed it: `CORNER=tt bash bench/loop/run.sh`, and the same with `CORNER=ss` and `CORNER=ff`.

With the steering DAC, the preset of the tracking step and the bench's run-time changes, the tt deck with the DCO of three tracking bits locks at cycle 16 (`CORNER=tt RUN_TAG=x2 bash bench/loop/run.sh`), with the held preset codes 0.0051% slow. The note on the TDC offset explains why that run moves little after the step.
