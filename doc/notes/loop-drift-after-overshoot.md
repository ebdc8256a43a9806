# Transistor loop at tt: drift after the overshoot

The four-bit run at tt (`RUN_TAG=x3`, schematic TDC) drifted early by about 2.5 ps a cycle over its last 20 cycles with the fine code near the preset, which looked like a DCO running faster in the loop than at the held codes. We measured the DCO's frequency in that run cycle by cycle, from the period of `fb` (15 DCO periods) and the code applied during it, and compared it with what the preset search predicts for that code (749.970 MHz at 33.5067, 1.7026 MHz a fine LSB). No new simulation was needed.

## DCO in the running loop

| cycles | code applied | frequency against 750 MHz | against the preset's prediction |
|---|---|---|---|
| held codes, 8 windows before the release | 33.50 | -0.0169% to +0.0008% | -0.050 to +0.028 LSB |
| 0 to 11 (TDC code 8) | 33.56 to 33.63 | 0.000% to +0.042% | -0.046 to +0.093 LSB |
| 30 to 49 (TDC codes 6 down to 1) | 33.50 to 33.68 | -0.007% to +0.042% | mean +0.026 LSB |

A fit over the held windows and cycles 30 to 49 gives a creep of 0.037 MHz a microsecond, about 0.02 fine LSB over the whole run. Within a cycle's scatter of about 0.05 LSB, the DCO in the loop does what the held preset predicts. It runs about 0.026 LSB (0.006%) faster, which moves the loop's lock code from 33.507 to about 33.48, worth less than half a TDC code at the proportional gain of this run.

## What drifted

In cycles 30 to 49 the code follows the TDC code at about 0.06 fine LSB a TDC code around an integral near 33.60. The DCO reaches 750 MHz at about 33.50, so the integral sat about 0.1 LSB high and the phase drifted early until the proportional part cancelled it, at TDC codes 1 to 3. With Ki/Kp = 2^-6 the integral removes such an offset with a time constant of about 64 cycles, far beyond the run.

The integral was left there by the overshoot. The step gave 12 overflows (code 8) while the loop pulled in at about 3.4 ps a cycle with the code only 0.06 to 0.11 LSB above the preset. The high gear then took the code to 34.05 in two cycles (cycles 13 and 14) when the phase was already within 14 ps, and the loop swung to code 0 for five cycles and back to code 8 before it settled. The drift is therefore a consequence of the gear's entry before the first lock, not of a frequency shift in the DCO.

The step itself is larger than it looks. In this run the TDC's top boundary (codes 7 and 8) lay near +14 ps and its middle one (codes 4 and 5) near -23 ps, so the 50 ps step from aligned edges kept the feedback beyond the TDC's range for 12 cycles.

## Filtered DAC reference

The x3 run predates the DCO's filtered DAC reference, whose 400 kΩ filter could let the frequency creep through the run if the loop deck started it away from its settled state. We ran the DCO deck at tt (`bench/loop/deck.py dco`, the cells of the tree) from the operating point at the logic's reset codes (band 8, fine 32), switched to band 5, fine 33, tracking 8 at 180 ns, and timed it in windows.

| window after the switch | frequency | against the last 630 ns |
|---|---|---|
| 5 to 25 ns | 760.632 MHz | -0.088% |
| 15 to 35 ns | 760.947 MHz | -0.046% |
| 25 to 45 ns | 761.191 MHz | -0.014% |
| 35 to 55 ns | 761.263 MHz | -0.005% |
| 45 to 65 ns | 761.288 MHz | -0.001% |
| 70 to 700 ns, six windows of 100 ns | 761.296 to 761.301 MHz | within 0.0005% |

Started this way, the filtered DCO settles within about 45 ns of a code step and does not creep over the length of the loop run. The same codes held from the start of the deck read 761.333 MHz from 40 to 160 ns and 761.301 MHz from 100 to 160 ns.

## Consequences

- The preset is good enough: the held codes ran 0.0040% slow, and the running DCO agrees with them to about 0.006%.
- Whether the loop locks in 50 cycles depends on how long the TDC overflows after the step, which is set by the TDC's centre in the loop, and on what the high gear does before the first lock (see the TDC offset note).

Runs: `CORNER=tt RUN_TAG=x3 bash bench/loop/run.sh` (schematic), frequencies from the `fb` rising edges and the code bits in `build/run/loop/tt_x3/loop.txt`, with the code averaged over each feedback period shifted 7 ns for the DAC's settling. The DCO deck was `deck.py dco --segments 8:32:0:170e-9,5:33:8:700e-9 --start 10e-9` at tt with the 26.7 ps step limit (schematic), periods from `zmeas period`.
