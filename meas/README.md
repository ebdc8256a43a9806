# zmeas

zmeas reads the waveform tables that the testbenches write with ngspice `wrdata` and turns them
into figures. The bench control block must set `wr_singlescale` and `wr_vecnames`, so the file
holds one time column and a first line of column names (`time v(out) v(ref)`). Columns are
named on the command line exactly as in that line. Times are in seconds.

Figures are printed on stdout as `name = value` lines. Any error (a missing file or column, a
value that does not parse, too few edges) prints a message on stderr, prints no figures and
exits with status 2.

## Building

```
cmake -S meas -B build/meas
cmake --build build/meas -j2
cmake --install build/meas --prefix build    # build/bin/zmeas
ctest --test-dir build/meas
```

Only the C++17 standard library is needed.

## Commands

| command | figures |
|---|---|
| `edges FILE COLUMN --level V [--falling] [--from T] [--to T]` | one crossing time a line |
| `period FILE COLUMN --level V [--from T] [--to T] [--min-edges N]` | `period_s`, `freq_hz`, `edges` |
| `bands FILE` | `f_low_mhz`, `f_high_mhz`, `overlap_pct`, `band_step_mhz`, `fine_step_mhz` |
| `tdc FILE` | `step_ps`, `missing_codes`, `dnl_max_lsb`, `offset_ps` |
| `tie FILE COLUMN --level V --from T --to T --period P` | `tie_pp_ps`, `tie_rms_ps`, `edges` |
| `power FILE VCOLUMN ICOLUMN --from T --to T` | `power_mw` |
| `loop FILE --ref C --fb C --ckr C --out C --flag C --q C0,...,C7 --level V --ratio N --fref F [--window W] [--from T]` | `locked`, `lock_cycle`, `period_error_pct`, `code_min`, `code_max`, `out_edges` |

## Definitions

Edges are level crossings found by linear interpolation between the simulator's points, and
`--from`/`--to` select them by their crossing time. The window defaults to the whole table, and a
window that ends after the table's last point is an error, so a run that stopped early is never
measured as if it had finished. The period is the least-squares slope of rising-edge time against
edge index, and at least three edges are needed unless `--min-edges` says otherwise (never fewer
than two). An `edges` window with no crossing is an error.

`period`, `tie` and the output clock of `loop` also require a clock that runs through the whole
window. With P the fitted period (`period`) or the given one (`tie`, and 1 / (N fref) for `loop`):

- the first rising edge lies within 1.5 P of the window's start, and the last within 1.5 P of its end,
- no two rising edges are more than 1.5 P apart,
- the count of rising edges is within one of the window's length over P.

Otherwise `period` and `tie` fail with a message that names the edge and the gap. A clock that
stops after four edges of a 200 ns window is therefore an error, not a period or a TIE taken
from four edges.

`bands` reads lines `band fine freq_hz` with every band at fine 0 and fine 63 and no other fine
code. Bands are ordered by their fine-0 frequency.

- `f_low_mhz` is the fine-0 frequency of the lowest band whose fine-63 frequency reaches 500 MHz.
- `f_high_mhz` is the highest frequency in the file.
- `overlap_pct` is the least of (f63 of the lower band - f0 of the upper band) / (narrower span)
  over adjacent pairs whose hand-over (their overlap, or their gap) lies at least partly within
  500 to 750 MHz. A gap gives a negative value.
- `band_step_mhz` is the mean spacing of the fine-0 frequencies, `fine_step_mhz` the mean of
  (f63 - f0) / 63.

A band that does not rise from fine 0 to fine 63, a band missing either point and a file in
which no band reaches 500 MHz are errors.

`tdc` reads eight lines `index threshold_s`. The step is (t7 - t0) / 7, code i (1 to 7) has the
width t(i) - t(i-1), a code whose width is zero or negative is missing, the DNL is the largest
|width / step - 1|, and the offset is the mean threshold.

`tie` compares the rising edges in the window with an ideal clock of the given period whose phase
is the mean over the window, and reports the peak-to-peak and RMS of the difference.

`power` integrates -v*i over the window with the trapezoidal rule on the simulator's own time
points, so a variable time step does not bias it. ngspice reports a source that delivers power
with a negative current, so a negative mean is an error (usually the wrong column or sign).

`loop` makes one row per reference cycle k (a ref rising edge at or after `--from`, with another one after it):

| column | meaning |
|---|---|
| `cycle` | k, counted from the first ref rising edge at or after `--from` (of the file without it) |
| `t_ref_s` | ref rising edge |
| `error_ps` | fb rising edge nearest to the ref edge, less the ref edge; `nan` when none lies within half a reference period |
| `code` | number of q columns above the level 5 ns after the first ckr rising edge of the cycle |
| `flag` | flag column above the level at that same instant |

The table goes to FILE.cycles.csv. Over the last W cycles (10 by default) `code_min` and
`code_max` are taken, and `period_error_pct` compares the mean output period (first to last out
rising edge from the window's first ref edge to the ref edge that ends it) with 1 / (N fref).
`locked` is 1 when the flag is high in the last cycle, every code of the window is 3 to 5, the
output clock passes the checks above over the window and the period error is within 0.1%.
`lock_cycle` is the first cycle from which the flag stays high, or -1 when it is low in the last
cycle. `out_edges` counts the output's rising edges in the window.

The logic turns the output off when it loses lock, and the DCO or the divider may stop in a run
that fails. Both are results of the run, so `loop` still prints its figures and exits 0: a stopped
output gives `locked = 0`, no `period_error_pct`, and a line on stderr that says where the clock
stopped. Missing reference or ckr edges, and fewer cycles than the window, remain errors.
