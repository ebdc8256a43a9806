# Output buffer: runt pulses when en changes

The first cut gated the DCO clock with a NAND of in and en. The logic changes en at every loss of lock and re-acquisition, asynchronously to the DCO, so an en edge that lands while in is high cuts that pulse short and the fabric clock gets a runt (design review, Review of the first loop, L11). A latch alone is not enough, since it still cuts a pulse when en changes within about 50 ps before in rises.

## Enable path

en now passes two `dfxtp_1` flops clocked on the falling edge of in (through a small inverter, to keep the load on the DCO low) and then a `dlxtp_1` latch that is transparent while in is low. The gate input en_gate can therefore change only while in is low, and a pulse is either passed whole or not at all. The flops resolve an en edge that lands near the falling edge. en takes effect two to three input periods after it changes, and clk_out stays low from the third period after en falls.

en_gate must settle before in rises. The bench prints that margin as `gate_margin_ps`, the shortest time from an en_gate edge to the next rising edge of in. It is smallest at ss (89 ps at 750 MHz), where the falling edge of in, the flop's clock-to-output and the latch's delay take about 580 ps of the 667 ps half period.

## Bench

The output buffer bench drives in at 750 MHz through kit inverters and en from a source through 100 ohm and a `buf_2`, with 0.5 pF on clk_out. After 30 cycles with en high, en falls and rises again three cycles later for each offset from the rising edge of in, from -140 to +140 ps at the source in 5 ps steps. Measured at half supply, the en edges cover at least -124 to +126 ps of the rising edge of in in each direction at every corner, and the bench fails if either direction covers less than +/-100 ps. Every edge of clk_out must cross 20, 50 and 80% of the supply. A runt that misses a level sets `min_pulse_pct` to 0, otherwise it is the shortest high or low time at half supply as a share of the input period.

Results on the schematic (`make outbuf CORNER=...`):

| Corner | min_pulse_pct | gate_margin_ps | delay (ps) | rise / fall (ps) | duty (%) | power (mW) | input cap (fF) | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 49.04 | | 285.1 | 91.4 / 87.4 | 50.96 | 1.751 | 4.27 | 60 |
| ss | 47.90 | 89.4 | 364.4 | 107.4 / 116.2 | 50.56 | 1.598 | 4.27 | 91 |
| ff | 49.14 | 271.8 | 226.5 | 77.6 / 66.7 | 50.83 | 1.915 | 4.32 | 71 |
