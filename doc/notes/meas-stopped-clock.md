# zmeas: figures from a stopped clock

zmeas took a period or a TIE from whatever edges a window held. On a 750 MHz clock that stopped after four edges of a 200 ns window, `zmeas period` printed 750 MHz and `zmeas tie` 1e-7 ps, both with exit 0. The transistor loop at tt showed the other side of the same fault. The logic lost lock, turned the output buffer off, and the bench then died in its measurement step, so a run that had completed printed no `loop.locked` at all.

We now check the edges against the window before any figure is taken. With P the fitted period (`period`), the given period (`tie`) or 1/(N fref) (the output clock of `loop`):

- the first rising edge lies within 1.5 P of the window's start and the last within 1.5 P of its end,
- no two rising edges are more than 1.5 P apart,
- the count is within one of the window's length over P,
- a window that ends after the last point of the table is an error.

`period` and `tie` fail with a message that names the edge and the gap. `loop` treats a stopped output as a result of the run. It prints `locked = 0` with its other figures and `out_edges`, leaves out `period_error_pct`, says on stderr where the clock stopped, and exits 0. Cycles without a feedback edge within half a reference period get `nan` as their error in the cycle table.

The loop bench prints its figures whether the loop locks or not. When the output has stopped, `zmeas tie` fails and the bench prints no `tie_schematic_pp_ps`, which leaves the TIE row failing rather than passing on a few edges.

Tests: `make meas && ctest --test-dir build/meas` (`period_stopped_clock`, `tie_stopped_clock`, `loop_output_stopped`, and the command-line cases `cli_period_stopped` and `cli_tie_stopped`, which must exit non-zero on `tests/cases/meas/clock_stopped.txt`).
