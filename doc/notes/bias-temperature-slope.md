# Bias: temperature slope against the ring's own drift

With a temperature-flat 20 uA from zintap_bias the DCO drifted at fixed codes by -9.3 % at tt (cold point against 27 °C), -27.0 % at ss (-40 °C against 125 °C) and +17.6 % at ff (125 °C against -40 °C), from `CORNER=tt|ss|ff bash bench/dco/run.sh`. The bias was flat within 0.5 % at every corner, so all of it was the ring's. The bias now lets its current fall with temperature by weighting the Vgs/R term more and the beta-multiplier term less in the output sum.

## Attempts

| Output sum (PTAT units + Vgs/R units), xr2 length | iref at -40 / 27 / 125 °C, tt (uA) | drift_pct tt | drift_pct ss | drift_pct ff |
|---|---|---|---|---|
| 3 + 1, 50.6 um (flat) | 19.89 / 19.97 / 19.94 | -9.3 | -27.0 | +17.6 |
| 1.5 + 1.5, 53.0 um | 21.2 / 19.9 / 18.0 (DC probe) | -4.4 | not run | +4.0 |
| 1 + 1.5, 48.4 um | 21.68 / 20.00 / 17.44 | -2.97 | bench stopped | -0.07 |
| 0.875 + 1.5, 47.4 um | 21.81 / 20.04 / 17.34 | -2.67 | -20.2 | -0.93 |

- The first cut took the ring's slope from the ideal-current measurement at tt (1.10 at -40 °C, 0.92 at 125 °C) and aimed at about 1.06 and 0.90. At tt the cold point still came out 4.4 % low and the hot point 0.6 % high. The ring's frequency rises less than in proportion to the current at -40 °C, so the cold end needs more current than the unit-gain estimate.
- The second cut steepened the current to 1.084 and 0.872 of its 27 °C value. At tt the cold point is then 2.97 % low and the hot point 1.88 % low. Both ends sit below the 27 °C frequency, because the ring's frequency is concave in temperature while the current is close to linear, so no single slope of this mix centres both ends.
- The third cut lowers the PTAT share a little more (xpa 7/4 against the 8/4 unit), for 1.089 and 0.865 of the 27 °C value. At tt the cold point is 2.67 % low and the hot point 2.40 % low, which is about as well centred as a near-linear current can be.
- With the second cut the ss run of the DCO bench stopped in its first step. The bias gives 16.0 uA at ss, 125 °C, against 18.0 uA when flat, and band 0 at fine 0 then does not give three rising edges within the 16 ns probe transient. The ss figures of the third cut come from a copy of the bench whose probe transient is 30 ns long and which is otherwise unchanged.
- The bias bench's tc_pct now reads 13.2 to 13.5 % at every corner. That is the intended slope, not a fault.

With the third cut the bias settles (startup_ok = 1) at tt, ss, ff, ss at -40 °C and ff at 125 °C with a 1.71 V supply. The band figures stay inside their limits at every corner:

| Corner | drift_pct | f_low_mhz | f_high_mhz | overlap_pct | iref at -40 / 27 / 125 °C (uA) |
|---|---|---|---|---|---|
| tt | -2.67 | 420.9 | 1094.4 | 34.5 | 21.81 / 20.04 / 17.34 |
| ss | -20.2 | 453.7 | 914.2 | 24.0 | 19.84 / 18.42 / 15.93 |
| ff | -0.93 | 422.8 | 1309.1 | 38.0 | 24.47 / 22.49 / 19.51 |

Figures are from the schematic with the bench scripts, run with `RUN_TAG=slopeA`, `slopeB` or `slopeC` and `CORNER=tt|ss|ff bash bench/dco/run.sh` or `bench/bias/run.sh`. The iref figures of the second row come from a DC temperature sweep of the block with its branch currents exposed.

## ss corner

With an ideal current in place of the bias at ss (band 8, fine 47, the bench's code near 750 MHz) the ring gives 544.5, 560.5 and 575.6 MHz at -40 °C for 18, 20 and 22 uA, and 746.3, 804.1 and 858.9 MHz at 125 °C. At -40 °C the frequency moves by only about 0.27 % per percent of current, because the ring is no longer limited by its starving current there. Holding ±3 % at ss would need the current at 125 °C near 0.6 of that at -40 °C, against about 0.8 at tt and ff. A bias whose slope is the same at every process corner cannot meet all three, so the ss figure is limited by the DCO.

## With the steering DAC

The steering DAC cells took most of the ss drift away (see the note on DCO drift at ss), and the tt cold point then came out 3.08 % low. The PTAT share went down once more (xpa 6/4) and xr2 to 46.5 um, which keeps iref near 20 uA at 27 °C:

| Corner | iref at -40 / 27 / 125 °C (uA) | drift_pct |
|---|---|---|
| tt | 21.95 / 20.06 / 17.22 | -2.82 |
| ss | 19.92 / 18.46 / 15.84 | -4.50 |
| ff | 24.60 / 22.50 / 19.36 | +2.20 |

The iref figures come from a DC temperature sweep of the block into the DCO, the drift from `CORNER=tt|ss|ff bash bench/dco/run.sh` (schematic).

With the narrower ring of the note on DCO drift at ss, the PTAT share went back up (xpa 9/4) and xr2 to 49.5 um:

| Corner | iref at -40 / 27 / 125 °C (uA) | drift_pct |
|---|---|---|
| tt | 21.54 / 19.95 / 17.53 | -2.44 |
| ss | 19.69 / 18.32 / 16.08 | -2.03 |
| ff | 24.19 / 22.43 / 19.76 | +2.10 |

Same sources as above.
