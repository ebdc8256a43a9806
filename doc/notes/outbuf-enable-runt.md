# Output buffer: runt pulses when en changes

The first cut gated the DCO clock with a NAND of in and en. The logic changes en at every loss of lock and re-acquisition, asynchronously to the DCO, so an en edge that lands while in is high cuts that pulse short and the fabric clock gets a runt (design review, Review of the first loop, L11). A latch alone is not enough, since it still cuts a pulse when en changes within about 50 ps before in rises.

## Enable path

en now passes two flops clocked on the falling edge of in (through an inverter, in_b) and then a hold latch that is transparent while in is low. The gate input en_gate can therefore change only while in is low, and a pulse is either passed whole or not at all. The flops resolve an en edge that lands near the falling edge. en takes effect two to three input periods after it changes, and clk_out stays low from the third period after en falls.

en_gate must settle before in rises, within the low half of the period. The bench prints that margin as `gate_margin_ps`, the least time from an en_gate edge to the next rising edge of in, negative when the edge lands while in is high.

## First attempt: kit latch

The first version used `dfxtp_1` for both flops and the kit latch `dlxtp_1`. It passed at the three corners (`make outbuf`, schematic), with min_pulse_pct 49.04 (tt), 47.90 (ss) and 49.14 (ff). At the crossing ss, 1.71 V, -40 °C it gave min_pulse_pct 44.41 against the row's 45 (`make outbuf CORNER=ss VDD=1.71 TEMP=-40`). Every first high pulse after en rose was 592 ps wide against 684 ps for the others. A single-enable transient of the same block at that case (a scratch deck, not kept) split the path from the falling edge of in: 80 ps to in_b, 308 ps for the second flop's clock-to-output and 359 ps from D to Q through the kit latch. That is 747 ps against a low time of about 650 ps, so en_gate still moved as in rose and delayed the first rising edge of the NAND.

## Second attempt: own latch

The latch is now a pass gate of our own (0.42/0.84 µm) with a clocked keeper and two inverters, the second flop is `dfxtp_4`, and the in_b inverter is twice as wide. The same transient gave 53 ps, 320 ps and 158 ps for the three steps, a margin of 155 ps, and a first pulse of the same width as the others. The input capacitance rises from 4.3 to 7.2 fF.

## Bench

The output buffer bench drives in at 750 MHz through kit inverters and en from a source through 100 ohm and a `buf_2`, with 0.5 pF on clk_out. After 30 cycles with en high, en falls and rises again three cycles later for each offset from the rising edge of in, from -150 to +150 ps at the source in 5 ps steps. Measured at half supply, the en edges cover more than +/-100 ps of the rising edge of in in each direction, and the bench fails if either direction covers less. Every edge of clk_out must cross 20, 50 and 80% of the supply. A runt that misses a level sets `min_pulse_pct` to 0, otherwise it is the shortest high or low time at half supply as a share of the input period.

Results of the second attempt on the schematic (`make outbuf CORNER=...`):

| Corner | min_pulse_pct | gate_margin_ps | delay (ps) | rise / fall (ps) | duty (%) | power (mW) | input cap (fF) | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 49.70 | 288.1 | 289.8 | 91.6 / 87.6 | 50.28 | 1.743 | 7.17 | 100 |
| ss | 49.86 | 142.8 | 370.6 | 107.3 / 116.2 | 49.89 | 1.591 | 7.21 | 93 |
| ff | 49.80 | 369.9 | 229.7 | 77.8 / 66.8 | 50.18 | 1.905 | 7.22 | 84 |

The sweep was widened from +/-140 to +/-150 ps at the source because the rising en edges covered only up to +104.9 ps at the cold slow crossing. The tt row is from `signoff sim` with the wider sweep. At that crossing the second attempt gives min_pulse_pct 49.83 with a gate margin of 131 ps (crossings note).
