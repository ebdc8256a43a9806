# TDC bench: threshold search on the sampling latches

The threshold search lives in `bench/tdc/search.py`. The TDC bench calls it through `bench/tdc/run.sh`, and the loop bench and the model's fit can call it directly. It keeps one ngspice session open in pipe mode and picks every query from the results of the ones before, so the deck is parsed once and each query runs only as long as it must.

## Queries

Every search starts with one query at zero source skew that runs until q has been read through the retiming flops 12 ns after the reference edge, where ckr has risen 10 ns after ref as in the loop. It gives the port skew, and in a nominal run it goes on to the end of the cycle for the supply record. Each q must agree with its sampling latch, or the search stops with an error.

The other queries keep the reference high, as in the loop where ref stays high for 10 ns after its edge, so that no reset activity follows the sampling edge. They stop early. The run is paused 0.42 of the fb-to-clock delay after the sampling clock crosses mid-supply (about 0.3 ns at tt) and then every 0.25 of that delay until every sampling latch output (`y0` to `y7`) lies more than 0.35 vdd from mid-supply. That state is the decision. A latch still unresolved 5.5 ns into a query stops the search. With `--check-retiming` every query also runs past the retiming edge and compares q with the latches. That check found no disagreement on the tt nominal run (paths 0, 3 and 7, 28 queries) or on tt sample 8, ss sample 19 and ff sample 19 (9 to 12 queries each). The deck and its device list are unchanged, so a seed gives the same mismatch sample as before (the port skews of the samples below match the sign-off run to the last digit).

## Search

Every query narrows the bracket of every path that it informs. A bracket with an open end grows toward the window edge in steps of 48 ps, and a closed one is bisected. Once a bracket is 3 ps or narrower and both its ends saw the latch output still moving, the next query goes to the zero of the latch's rate of change between the two ends, pushed 0.08 ps past the side that moved last. An interpolated query that does not halve the bracket is followed by a bisection. The rate is linear only within about 1.5 ps of a threshold (less at ff), which is why the interpolation is kept to narrow brackets.

The nominal run at each corner takes every path to a bracket of 0.2 ps. A mismatch sample (`MC_MM_SWITCH=1` in its header) only refines a path until its bracket lies inside the window and apart from its neighbours' brackets, because the missing-code verdict depends on their order alone. It skips the supply record and prints `missing_codes` without the step, DNL, offset and thresholds, which would only be bracket midpoints. `bench/tdc/mc.sh` sets `TDC_FULL_SEARCH=1`, so that the code widths of its sets stay exact.

## Results

All runs are on the extraction and headers of the sign-off run of `signoff sim signoff/zintap.toml tdc`, through `bash bench/tdc/run.sh` with the `SIGNOFF_*` variables set by hand, on a host with a load of 9 to 12. The former bench's figures are those of that sign-off run, which took 54 to 63 queries and about 320 to 350 s of CPU a run.

| run | queries | CPU | missing codes (former) | largest threshold difference |
|---|---|---|---|---|
| tt nominal | 56 | 172 s | 0 (0) | +0.48 ps (path 3), the others within 0.17 ps |
| ss nominal | 71 | 224 s | 0 (0) | -0.41 ps (path 7), -0.32 ps (path 3) |
| ff nominal | 52 | 233 s | 0 (0) | +0.15 ps |
| tt sample 8 | 11 | 29 s | 1 (1) | |
| ss sample 4 | 7 | 20 s | 1 (1) | |
| ss sample 19 | 7 | 24 s | 1 (1) | |
| ff sample 8 | 11 | 57 s | 1 (1) | |
| ff sample 19 | 12 | 55 s | 1 (1) | |

The sign-off runs (`signoff sim signoff/zintap.toml tdc --corner tt -j 1`, then `--corner ss,ff`, load about 9) give the same verdicts as the former sign-off run at every corner: samples 4, 8 and 19 have one missing code and the other 17 have none, and every nominal run has none.

| corner | nominal run | 20 samples | queries a sample | CPU a sample |
|---|---|---|---|---|
| tt | 56 queries, 173 s | 655 s | 9 to 12 | 24 to 39 s |
| ss | 71 queries, 186 s | 535 s | 9 to 13 | 19 to 35 s |
| ff | 52 queries, 219 s | 1008 s | 8 to 13 | 30 to 67 s |

The bench thus costs about 46 CPU minutes for the three corners, against about 5.5 hours before. Three ff samples (62.8, 63.0 and 66.8 s) lie above the 60 s that was aimed at for a search, because an ff query costs about 4 s on a loaded host against 3 s at tt.

The steps agree within 0.06 ps (12.077 against 12.081 ps at tt, 15.258 against 15.318 ps at ss, 9.279 against 9.291 ps at ff). The samples above are the ones with a missing code in the sign-off run, and their port skews match it to the last digit. The ss samples ran before the search was made to close the window edge of paths 0 and 7, which adds one or two queries.

The nominal runs miss the aim of 0.2 ps on three paths. At ss the former bench read q before the latch had settled (see the note on short queries at ss), and at tt a decision 0.4 ps inside the threshold of path 3 comes out reversed (see the note on decision noise). A nominal search is not cheaper in queries than before, because the latch rate interpolates well only in the last 3 ps of a bracket. The saving of the sign-off run comes from the samples, which are 20 of the 21 runs at each corner.

Run: `python3 bench/tdc/search.py --trace` prints one line a query, with the CPU of the ngspice session so far.
