# Transistor loop from 50 ps early

The review case S2 starts the transistor loop with the feedback 50 ps early after the step instead of 50 ps late (`make loop-early`, tt, schematic blocks and schematic TDC). The target had never run: the bench passed the offset to the deck writer as `--late -50e-12`, which the argument parser takes for an option, so the run stopped before its loop deck. The offset now goes as one argument (`--late=-50e-12`), and the deck writes it in parentheses.

The first complete run did not lock. Over the last 10 cycles the TDC codes ran from 2 to 8, the lock flag never rose, and clk_out had stopped by the window, so the loop had lost its output. The bench itself then stopped at its check that the run reached its end, since the last point of the waveform lay 1.8 ps before `finish` (1.1958327 against 1.1958345 us), and the figures above were read from its waveform with `zmeas loop` by hand. `finish` lies 1 ns past the last window, so the check now allows the run to stop up to 1 ns short of it.

This run also took the preset codes from the bench one edge too early (see the note on the loop deck's lead-in), so its held timing read 0.125% fast. That error lies before the divider's release, and the same deck locked from 50 ps late at tt and ff, so it does not explain the miss. The case stays a listed miss until the loop from 50 ps early is run again on the present deck and the cause is found.
