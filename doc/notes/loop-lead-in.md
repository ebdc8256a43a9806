# Loop deck lead-in

The loop deck spent 495 ns before the reference step, a third of its 1.5 us. The logic had to leave reset, take six register writes of two bus cycles each over the byte bus of the co-simulation shell, and hold the codes for four idle cycles, so that the DCO could be timed over 100 periods at the preset codes before the divider was released. The preset codes reached the DACs only with the FINE write, 70 to 90 ns into the run.

## Fix

- The shell drives the DCO's codes itself while its `hold` input is high. The bench holds the preset band, fine code and tracking code from t = 0, with the tracking LSB dithered by a first-order sigma-delta as the logic does under manual override, and hands the codes to the logic one ckr edge after its FINE write. The enables were already held this way.
- The shell's bus is 16 bits wide, so a register write takes one ckr edge.
- The writes are CTRL with manual override, BAND, FINE, GAIN, then CTRL with start in tracking and a wait of 0. LOCK follows while the sequencer waits, since the lock count is read only in tracking.
- The reference starts with two short cycles (falls at 0.5 and 5 ns), which clock the logic's reset synchroniser. The regular reference starts at 15 ns, and the divider is released eight periods later.
- The DCO is timed at the held codes from 40 ns until the loop's first fresh sample, three ckr edges after tracking starts.

The shim that ngspice builds for a Verilated model sets an input bit by shifting an `int`, so a port can carry 31 bits at most. The shell therefore has three input vectors (`din`, `din_hold` and `din_bus`). The shim takes them in the order of `inputs.h`, which follows Verilator's storage types, and `bench/logic/build_cosim.sh` checks that order.

## The DCO from its operating point

With the codes in force at t = 0 the DCO starts from the deck's operating point, where the ring is stopped. A DCO deck with the loop's loads at the same codes (`bench/loop/deck.py dco`, tt, schematic, band 5, fine 26, tracking 14, frequency over 10 periods) shows how long it takes to settle:

| time | 2 ns | 17 ns | 30 ns | 44 ns | 57 ns | 70 ns and later |
|---|---|---|---|---|---|---|
| frequency | 691.7 MHz | 745.7 MHz | 750.8 MHz | 750.1 MHz | 749.7 MHz | 749.56 to 749.62 MHz |

The bias lines and the DAC's nodes sit at their running values from the start, but the drains of the starving devices (top1 to top5, bot1 to bot5), which are the ring's charge reservoirs, start at the rails of a stopped stage (top3 at 1.80 V and bot3 at 0.00 V against 1.670 and 0.434 V running) and take about 60 ns to reach their running means.

The preset deck therefore also prints the mean of each reservoir over its last timing, and the loop deck sets them as initial conditions beside the ring's kick. With approximate values the same DCO deck read 750.9 MHz from 15 ns and 749.6 MHz from 41 ns against 749.56 MHz settled, so the timing starts at 40 ns.

## Handover one edge late

The first sign-off runs of the new deck handed the codes over 5 ns after the FINE write. The filter registers its DAC code, so for the next 15 ns the logic still drove fine 32, the code it forces before the write, and the DCO ran about 1% fast until 90 ns. The held timing read 0.125% fast at tt and 0.300% at ff against the 0.05% of the row loop_preset, and the model, which takes the held frequency as its DCO's at the preset, read 1785% and 3358% against the transistors. Both loops still locked (tt at cycle 22 with 7.87 ps of TIE, ff at cycle 29 with 9.96 ps). The handover now comes 5 ns after the next edge, at 90 ns.

## Runs

| run | reference step | DCO at the held codes against 750 MHz |
|---|---|---|
| tt, handover at 70 ns | 194.5 ns | +0.1251% |
| ff, handover at 70 ns | 194.5 ns | +0.2995% |
| tt, handover at 90 ns (lead-in only) | 194.7 ns | -0.0017% |
| ff, handover at 90 ns (lead-in only) | 194.5 ns | -0.0089% |

The reference step comes about 195 ns into the deck, against 495 ns before, and the deck is 1196 ns long against 1516. The first two rows are `signoff sim signoff/zintap.toml loop --corner tt,ff`. The last two are the same deck cut 30 ns after the step, on that run's header, extracted netlist and preset (`bench/loop/deck.py loop` with `finish` moved), and took 481 and 600 s of CPU for 205 ns on a lightly loaded host.
