# Divider: first period after restart

The restart used to clear every flop of the divider. From that state the first output edge came 8 input edges after the release for every ratio, because the cleared swallow flops swallow nothing in the first cycle. The divider bench of the first cut printed `first_edge_count = 8` for N = 15 at tt (`make divider CORNER=tt`, schematic), and the design review (Review of the first loop, L9) found the same at ss, -40 °C with a 1.3 GHz input and at ff, 125 °C, 1.71 V with 450 MHz. The band search then starts its count and its PFD comparison from a feedback edge that is up to 7 DCO periods early.

## State held in reset

We stepped a logic model of the three cells edge by edge from each of the 64 states of the six flops, and kept, for each N from 8 to 15, the states whose first output edge comes after exactly N input edges and then every N. No state serves every ratio, so the reset has to load the ratio bits. The state that follows an output pulse serves each N, and for N = 15 it is the only one. The reset now holds it:

| Flop | Held in reset |
|---|---|
| first cell, count (a_qn) | high, q0 low |
| first cell, swallow (b_qn) | !p0 |
| second and third cell, count (q1, q2) | low |
| second and third cell, swallow (s1, s2) | p1, p2 |
| output retiming (r_qn) | high, out low |

The swallow flops of the second and third cells are now `dfbbn_1`, set or cleared from their ratio bit while rst is high. The first cell's swallow flop keeps clocking in reset and reads `q0_swallow`, a NAND of a_qn and rst_b that is high in reset, with `enable0 = p0 & (mod0 | rst)`, so it holds !p0. This needs the input clock to run during the restart, as the DCO does. The ratio bits may change while the divider is held, since the set and clear follow them.

## Results

From the divider bench on the schematic (`make divider CORNER=...`, same bench and netlist as in the tree):

| Corner | first edge count N = 10..15 | at 1.3 GHz, N = 10, 15 | ratios | delay (ps) | power at 750 MHz (mW) | cpu_s |
|---|---|---|---|---|---|---|
| tt | 10 11 12 13 14 15 | 10, 15 | 10..15 | 246.2 | 0.288 | 112 |
| ss | 10 11 12 13 14 15 | 10, 15 | 10..15 | 316.2 | 0.266 | 128 |
| ff | 10 11 12 13 14 15 | 10, 15 | 10..15 | 193.6 | 0.311 | 151 |

The crossings are in the crossings note. The first cut gave 0.272 mW at tt in the old bench, with a 10 ps time step. The part of the difference that comes from the step and the part that comes from the added reset gates were not separated.

## Bench

The first bench took 7 min 10 s of CPU at tt, most of it in one deck of six dividers on one clock. Each deck now holds one divider, the ratios are runs of one ngspice session that change the ratio sources with `alter`, the reset is released after the third input edge, a run stops one period after the first output edge, and the time step is at most 25 ps. The table above was made with a 20 ps step and the release after the fourth edge. With the final bench the counts are the same, and `signoff sim signoff/zintap.toml divider --corner tt` gives delay_ps 246.6, power_mw 0.287 and cpu_s 119 with both rows met. At ff the final bench gives 194.6 ps, 0.313 mW and cpu_s 139. A loaded host adds up to about 50% to cpu_s (173 s at tt with the 20 ps step). The bench prints `first_edge_count_nN` for every ratio, with rows on N = 10 and 15.
