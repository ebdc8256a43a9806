# DCO: drift at fixed codes at ss

The DCO must hold its frequency at fixed codes within ±3% from -40 to 125 °C at every process corner (architecture, section Temperature). The bench measures it at the code nearest 750 MHz, at the corner's own temperature and at the two others of -40, 27 and 125 °C, and prints the largest change as `drift_pct`. At ss the reference is the 125 °C point, so the whole range counts in one direction.

With the switched-off DAC cells the drift at ss was -20.2%. With the steering cells and the same bias and ring it is about -5%, and the remaining error is the ring's. At a fixed current the ring's frequency per µA rises with temperature, and by a different factor at each corner:

| Corner | f/I from -40 to 125 °C | bias current, -40 over 125 °C | f at -40 over f at 125 °C |
|---|---|---|---|
| tt | 1.28 | 1.26 | 0.99 |
| ss | 1.31 | 1.25 | 0.95 |
| ff | 1.25 | 1.26 | 1.01 |

The bias ratio holds across the corners within 1.5%, so a bias slope that centres ss moves tt and ff off by about the same 4%.

## Attempts

| Change | ss (-40 against 125 °C) | tt | ff |
|---|---|---|---|
| Switched-off DAC cells, bias 0.875 + 1.5 units | -20.2 | -2.67 | -0.93 |
| Steering DAC cells, same bias | -5.1 | -3.08 cold, -1.85 hot | +2.5 at 27 °C |
| Ring NMOS nfet_01v8_lvt 6/0.3 | -5.4 | not run | not run |
| Ring PMOS pfet_01v8_lvt 12/0.35, same bias | +24.9 | not run | not run |
| Ring PMOS lvt, temperature-flat bias | not run | +3.1 cold, -8.9 hot | not run |
| Steering DAC, PTAT share xpa 6/4 and xr2 46.5 um (bench) | -4.50 | -2.82 | +2.20 |
| Ring PMOS 20 um wide | -7.4 | not run | not run |
| Ring PMOS 8 um wide | -3.8 | not run | not run |
| Ring PMOS 8 um, NMOS 4 um | +1.25 | -0.30 cold, -4.49 hot | -5.09 at 125 °C |
| Ring PMOS 8 um, NMOS 4 um, iref diode of ten units, xpa 9/4, xr2 49.5 um (bench) | -2.11 | -2.49 | +2.13 |

- The NMOS of the ring is not what limits at cold ss, so nfet_01v8_lvt there changes nothing.
- With the ring PMOS in pfet_01v8_lvt the ring follows its current at ss (f/I flat within 0.5% over temperature), but at tt its f/I falls by 12% over the range. The slope that the bias would need then differs by corner even more, so the lvt ring PMOS was not kept. It also runs 14% slower at 125 °C, ss.
- Narrower ring devices move the balance. With less gate load the stage's frequency per µA falls less at cold, most of all at ss, and the ring NMOS width is the stronger lever. With the NMOS at 4 um the hot end came out low at tt and ff, so the PTAT share of the bias went back up (xpa 9/4). The iref diode grew from eight to ten units, which scales every DAC current by 0.8 and keeps the bands where they were with the faster ring.
- With that cut the drift holds at every corner, but the fine span at ff came out at 1.994 band steps against the row's 2. The committed DCO has a fine unit of 1.05/6 instead of 1.0/6, and reads a drift of -2.44 % (tt), -2.03 % (ss) and +2.10 % (ff), with a fine span of 2.11, 2.17 and 2.05 band steps.

Figures from the schematic. Bench rows from `CORNER=tt|ss|ff bash bench/dco/run.sh`. The other rows are single points at the bench's code near 750 MHz at the three temperatures, in a copy of the bench's tuning deck with the divider replaced by a kit inverter.
