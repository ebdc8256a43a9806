# DCO bench: CPU time

The DCO bench took 545 to 750 s of CPU a corner before the code-activity points were added, against about 180 s in the plan. The divider was most of it. A 15 ns transient of the bench's circuit at tt, with its operating point, took 20 s with the divider and 4.3 s without it, although the divider only loads the DCO's output through its input inverter. With the divider replaced by its input inverter, band 7, fine 31 ran at 758.037 MHz against 758.000 MHz with the whole divider (5e-5, 0.03 fine LSB). The bench now loads the DCO with a kit inverter (inv_2) and 10 fF in place of the divider, and reads the band points over 15 cycles instead of 27.

The bench then prints `cpu_s` itself, for both decks and the measurements:

| Corner | cpu_s, ring NMOS 6 um | cpu_s, committed DCO |
|---|---|---|
| tt | 663 | 602 |
| ss | 618 | 577 |
| ff | 761 | 658 |

About 60 % of the time is the tuning deck (probe, 32 band points, three points near 750 MHz, two drift points) and 40 % the code-activity deck (five 92 ns runs and a 72 ns step). Every run shared the host with two other DCO benches and other work, which stretches CPU time by up to 1.6 times. The 32 band points cost about 5 minutes, of which about 1 s each is the operating point. The bench still misses the plan's 3 minutes. The next cuts would be the band points in one transient with the codes stepped every 30 ns instead of 32 operating points, and fewer cycles in the code-activity runs.

Runs: `CORNER=tt|ss|ff bash bench/dco/run.sh` on the schematic, and the 15 ns comparison in a copy of its tuning deck.

The code-activity deck has since grown to seven runs, and the bench now also runs the start-up
deck (about 10 s) and one operating point with `en` low. The two crossing runs below include
both, the other three neither. On a host shared with six other helpers the bench took:

| Run | cpu_s |
|---|---|
| tt (candidate DCO of the random jitter note, same DC point) | 708 |
| ss (same) | 774 |
| ff (same) | 879 |
| ss, 1.71 V, -40 °C (tree) | 675 |
| ff, 1.71 V, 125 °C (tree) | 794 |

At ss and ff this is over the 12 minutes a corner that CI allows the bench. The cuts above have
not been made.
