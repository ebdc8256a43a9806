# TDC bench: nominal thresholds probed about the latch rate

A nominal threshold search on the extraction took 54 to 58 queries, and about half of them went on taking each path from a 3 ps bracket to 0.2 ps. The interpolation between the latch rates at both ends of a bracket often landed a few tenths of a picosecond off, and the bisection that followed put one end far from the threshold again. At ff the nominal run of the sign-off set did not finish within the bench's 10 minutes on a loaded host.

## Latch rate against fb shift

Single queries at tt (nominal extraction) show that the rate of the sampling latch output at the read time is close to linear within 3 ps of a threshold, with about the same slope on neighbouring paths. Beyond about 5 ps it falls again, so a far end can look near.

| fb from the threshold of path 3 | rate | fb from the threshold of path 4 | rate |
|---|---|---|---|
| -3.0 ps | -1.86e9 V/s | -3.0 ps | -1.83e9 V/s |
| -1.5 ps | -0.93e9 V/s | -1.5 ps | -0.95e9 V/s |
| -0.3 ps | -0.24e9 V/s | -0.3 ps | -0.17e9 V/s |
| +0.3 ps | +0.17e9 V/s | +0.3 ps | +0.17e9 V/s |
| +1.5 ps | +0.96e9 V/s | +1.5 ps | +0.84e9 V/s |
| +3.0 ps | +2.04e9 V/s | +3.0 ps | +1.72e9 V/s |

Path 2 read 1.83e9 V/s at 8.0 ps and 0.58e9 V/s at 14 ps from its threshold.

## Change

The mismatch samples, the loop mode and the search up to the point where every bracket is 16 ps or narrower are unchanged. From there a nominal search in bench mode works on one path at a time, narrowest bracket first, so that a latch slope is known after the first path:

- The first query of a path goes to the weighted line through all brackets, which the nominal thresholds follow within about 1.5 ps.
- The threshold is then estimated from the rates of the queries aimed at it, either with the slope measured on a resolved path or, once there are two, from the path's own line. A query that leaves the latch at balance marks the threshold itself.
- The next queries go 0.45 of the resolution below and above that estimate, so that two good probes close the bracket.
- After four probes on a path the former interpolation and bisection take over.

## Results

Runs of the nominal extraction at each corner, against the former search on the same header and netlist. The former figures at tt and ss come from `signoff sim signoff/zintap.toml tdc --corner tt --samples 4 -j 2` and the same command with `--corner ss,ff`. At ff the former search's sign-off run did not finish within 10 minutes, so its figures come from `python3 bench/tdc/search.py` on the ff header and netlist of that run. The new figures come from `signoff sim signoff/zintap.toml tdc --corner tt --samples 4 -j 2` and `--corner ss,ff --samples 2 -j 2`. The host load was 9 to 13 throughout.

| corner | queries before | queries after | CPU before | CPU after | largest threshold change |
|---|---|---|---|---|---|
| tt | 55 | 45 | 191 s | 168 s | +0.14 ps (path 5) |
| ss | 54 | 38 | 188 s | 135 s | +0.13 ps (path 1) |
| ff | 58 | 38 | 338 s | 232 s | +0.36 ps (path 3), the others within 0.14 ps |

| corner | step before | step after | largest DNL before | after | offset before | after | supply power |
|---|---|---|---|---|---|---|---|
| tt | 12.112 ps | 12.102 ps | 0.094 LSB | 0.099 LSB | 9.125 ps | 9.145 ps | 0.5432 mW, unchanged |
| ss | 15.741 ps | 15.742 ps | 0.082 LSB | 0.083 LSB | 0.291 ps | 0.351 ps | 0.4976 mW, unchanged |
| ff | 9.470 ps | 9.499 ps | 0.100 LSB | 0.093 LSB | 5.473 ps | 5.515 ps | 0.6129 mW, unchanged |

No nominal run has a missing code, before or after. The supply power and the port skew are unchanged because the full-cycle query is unchanged.

Path 3 at ff misses the aim of 0.2 ps because its decisions are not monotonic there, as the note on decision noise describes at tt. Single queries in one session on the ff nominal extraction (fb at the source) give:

| fb | -0.915 ps | -0.798 ps | -0.748 ps | -0.700 ps | -0.650 ps | -0.592 ps | -0.407 ps |
|---|---|---|---|---|---|---|---|
| path 3 | low | high | high | high | high | low | high |

The former search closed its bracket on -0.915 and -0.798 ps, and the new one on -0.592 and -0.407 ps. Both are flips of the same latch within 0.5 ps, and neither search can tell them apart without testing every point.

The mismatch samples take the same queries as before. At tt, samples 1 to 4 give the same query sequence and the same verdict (no missing code) as the former search, with 9 to 12 queries and 35 to 47 s each. At ss, samples 1 and 2 took 10 and 9 queries (37 and 30 s), and at ff 10 queries each (61 and 63 s), all without a missing code.

Two weaknesses remain. The rate misjudges the distance on some paths (paths 2 and 5 at tt took 6 queries each), and at ff a probe that lands just above the low end moves the bracket by a few hundredths of a picosecond only. The cap of four probes a path bounds both.

Run: `python3 bench/tdc/search.py --trace` on the nominal headers and netlists of `signoff sim signoff/zintap.toml tdc`, then the sign-off runs above. `bench/tdc/test_search.py` (in `make test`) runs the search on made-up decisions from known thresholds.
