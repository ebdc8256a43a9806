# Output buffer: stale enable after the DCO stops

The enable flops of the output buffer are clocked by the falling edge of the DCO clock. When the DCO stops with out_en falling on the same ckr edge (design review, Review of the repairs, N4), the flops never see the new value and keep en_sync2 high. When the DCO starts again with out_en still low, the first cycles pass to clk_out until two falling edges have clocked the low enable through. The same happens after a reset of the logic, which drops every enable at once.

## Bench case

The output buffer bench drives a second copy of the block from its own source through a kit nor2, so that its input can be stopped low, as the DCO's output stage does when it is disabled. At four phases of the input (1/8, 3/8, 5/8 and 7/8 of a period after its rising edge) en2 falls as the input stops. The input restarts 20 ns later, which is one reference cycle and the shortest time that the sequencer holds the DCO off, and en2 rises again ten cycles after that. The first copy and its figures are unchanged.

The bench prints these figures for the case:

| Figure | Meaning |
|---|---|
| restart_pulses | rising edges of out2 at 20% of the supply between each restart and the rise of en2, summed over the four phases |
| stop_clear_min_ns, stop_clear_max_ns | time from the stop of in2 to the fall of clear_b at half supply, least and greatest over the four phases |

It fails when in2 does not stop and restart, when clear_b does not fall during a stop, or when out2 does not run again after en2 rises. restart_pulses is printed and not judged by the bench, so that a run that finishes always gives its figures. It needs a row of its own with a limit of 0.

With the block as it was, the bench gives restart_pulses = 8 at tt, two cycles at each of the four phases (schematic, the old netlist under the new bench, in `build/run/outbuf/tt_sheetold`).

## Fix

The block has no DCO enable among its ports, so it detects the stop itself. A node (idle) is emptied by an nfet while in is high and charged by a long pfet (0.42/8 µm, about 1.4 µA at tt) while in is low, into a MOS capacitor. When in has stayed low for several nanoseconds, idle crosses an inverter's threshold and clear_b resets both flops, which are now kit flops with an asynchronous reset. The latch is transparent while in is low, so the cleared enable reaches the gate at once and the output stays low through the restart. The DCO's lowest band keeps in low for under 1.3 ns a cycle, against a least clear time of 2.8 ns at ff and -40 °C. The longest, 8.3 ns at ss and 125 °C, is well inside the 20 ns stop.

## First attempt: dfrtp_4

With dfrtp_1 and dfrtp_4 in place of dfxtp_1 and dfxtp_4, the tt run gave restart_pulses = 0 but the gate margin fell from 288 to 170 ps (schematic, `make outbuf`, with the stop copy still sharing the first copy's input driver). The kit Liberty gives dfrtp_4 a clock-to-output of 0.43 ns falling against 0.30 ns for dfxtp_4. The second flop is now dfrtp_2 (0.30 ns rising, 0.35 ns falling), since its only load is the latch's pass gate.

## Results

Schematic. The three corners are from `signoff sim signoff/zintap.toml outbuf --corner C` for min_pulse_pct, gate margin and restart_pulses, and from `make outbuf CORNER=C` for the clear times. The crossings are from `make outbuf CORNER=ss TEMP=-40` and `make outbuf CORNER=ff VDD=1.71 TEMP=125`.

| Case | min_pulse_pct | gate_margin_ps | restart_pulses | clear time (ns) | input cap (fF) | power (mW) | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 49.94 | 252.6 | 0 | 4.68 to 5.58 | 8.53 | 1.745 | 272 |
| ss | 49.60 | 91.7 | 0 | 7.54 to 8.26 | 8.52 | 1.592 | 258 |
| ff | 49.91 | 356.1 | 0 | 2.83 to 3.77 | 8.63 | 1.909 | 259 |
| ss, 1.71 V, -40 °C | 49.64 | 80.8 | 0 | 6.26 to 7.19 | 7.95 | 1.554 | 255 |
| ff, 1.71 V, 125 °C | 49.47 | 301.5 | 0 | 5.31 to 6.24 | 8.94 | 1.608 | 248 |

Against the block as it was, the gate margin fell from 142.8 to 91.7 ps at ss and from 131 to 81 ps at the cold slow crossing, and the input capacitance rose from 7.2 to 8.5 fF at tt. The bench's CPU time rose from about 100 s to about 260 s with the second copy and its restarts, against its limit of 10 minutes.
