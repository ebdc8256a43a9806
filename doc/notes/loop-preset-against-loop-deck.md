# DCO in the loop deck against its preset

In the first landing the loop's first feedback period after the 50 ps step was about 720 ps long at ss and 170 ps long at ff, as if the DCO ran 3.5% and 0.8% slow against the preset that the bench had measured in its own DCO deck. We compared the two decks at ss (1.71 V, 125 °C) with the DCO, bias, divider and output buffer as they stood before the DAC redesign, schematic, 26.7 ps step.

## Held codes

Both decks were run at band 10, fine 32, tracking 0. The DCO deck starts from its operating point at those codes. In the loop deck the logic drives the codes through the bridges and kit buffers, and the band is written about 200 ns into the run.

| window | loop deck | DCO deck |
|---|---|---|
| 100 to 200 ns, band 8 (reset value) | 671.7 MHz | |
| 250 to 300 ns, band 10 written at 196 ns | 739.40 MHz | 739.04 MHz |
| 400 to 500 ns | 739.14 MHz | 739.04 MHz |
| after the release (divider and output buffer start) | 739.32 MHz | |

Loads, enables, preset voltages, temperature and supplies are the same in both decks, and the DCO agrees within 0.012% once the band has been in place for 200 ns. Starting the divider and the output buffer moves it by 0.03%. None of these comes near 3.5%.

## Code activity

In the loop the logic's sigma-delta toggles the tracking LSB every reference cycle, and a fractional preset near a carry toggles fine bits too. The DCO deck was run at ss, band 10, with the codes switched every 20 ns:

| codes | frequency |
|---|---|
| fine 38, tracking 7, held | 743.75 MHz |
| fine 39, tracking 0, held | 740.98 MHz |
| the two above, alternating every 20 ns | 744.74 MHz (mean of the held pair 742.36) |
| fine 38, tracking 3, held | 741.50 MHz |
| tracking 3 and 4 alternating at fine 38 | 744.04 MHz |

Toggling one tracking bit at 50 MHz speeds the DCO by about 0.33% (2.5 MHz, 1.6 mean fine LSB) at ss, and fine 38 with tracking 7 runs faster than fine 39. Codes measured in the preset search also read up to 0.2% apart depending on the code held before them (tt, band 7: 749.22 MHz after the code below, 750.89 MHz after the code above, 40 ns settling and 100 periods each). The DCO's frequency therefore depends on its code activity and history, which is the fault of the DAC cells that the first-loop review gives as L1. It lies inside the DCO, and the steering DAC of the redesign removes it.

## What the bench does now

The 3.5% of the first landing was not reproduced with the current decks. To catch any difference, the bench holds the preset codes in manual override for five more reference cycles, with the divider and the output buffer running and the logic's sigma-delta active, and times the DCO there over at least 100 periods. It prints the difference from N·f_ref as `preset_error_pct` (magnitude) and `preset_offset_pct` (signed). The project's row loop_preset holds it within 0.05% at every corner.

Runs: the loop deck of `bench/loop/deck.py loop` and the DCO deck of `bench/loop/deck.py dco` at ss, in `build/run/loop/ss_l3` (`a.cir`, `b.cir`, `dither.cir`), frequencies from `zmeas period`.
