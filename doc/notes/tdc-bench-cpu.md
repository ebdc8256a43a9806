# TDC bench: CPU time at the fast corner

A threshold search makes about 66 queries, each a transient of one reference cycle up to the retiming edge, and with the tolerances that the decisions need a query costs about 1000 Newton iterations. Measured CPU per run on the schematic:

| run | CPU per run | host load (1 min average) |
|---|---|---|
| `CORNER=tt bash bench/tdc/run.sh` | 57 s | about 6 |
| `CORNER=ss bash bench/tdc/run.sh` | 52 s | about 6 |
| `CORNER=ff bash bench/tdc/run.sh` | 75 s | about 6 |
| `CORNER=tt bash bench/tdc/mc.sh`, 20 seeds | 72 s mean | 6 to 7 |
| `CORNER=ss bash bench/tdc/mc.sh`, 20 seeds | 67 s mean | 6 to 7 |
| `CORNER=ff bash bench/tdc/mc.sh`, 20 seeds | 116 s mean | about 9 |

The fast corner takes about 10% more time steps than tt, and the same work costs up to 1.6 times more CPU on a busy host, so the ff mismatch set went over the 90 s a run that the signoff plan allows. Two steps already taken cut a query by about a third: the kit retiming flops and slave latches were replaced by flops of shared-clock transmission gates (from about 550 to 390 devices in the deck), and the deck uses KLU. The limit is still missed at ff on a loaded host. The next cuts would be reading the first full-cycle transient as a query and a looser `trtol` once its error is checked against the 10 ps reference search.

## Extraction: shorter queries

On the capacitance-only extraction a threshold search costs about 4.5 min of CPU, and the mismatch sets of three corners need more than 60 searches, which is far over the CI budget. The aim was a search at least three times cheaper with every threshold within 0.2 ps of the existing bench and the same missing-code verdicts. That aim is missed, and the work of a search is cut by about a fifth.

We counted the cost of a single query at tt with `rusage all` (fb 1 ps early at the source, which is close to the path 3 threshold). Most of the work lies in the sampling edge between 0.3 and 1.5 ns, about half of the accepted points, and the retiming edge takes another quarter.

| query | Newton iterations | accepted points |
|---|---|---|
| existing bench, read at 12 ns | 1192 | 273 |
| ref pulse of 1.9 ns, read at 4 ns | 1061 | 230 |
| separate ckr driver, ckr near 3.3 ns, read at 4.4 ns | 962 | 213 |
| as above, `trtol=1 reltol=1e-3` | 706 | 153 |
| as above, `trtol=7 reltol=3e-4` | 564 | 123 |
| as above, default tolerances | 430 | 98 |

Full searches were run with `bash bench/tdc/run.sh` and `SIGNOFF_DIR`, `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_CORNER=tt`, `SIGNOFF_VDD=1.8` and `SIGNOFF_TEMP=27` set by hand to the header and extracted netlist of the nominal and first mismatch sample of `signoff sim signoff/zintap.toml tdc --corner tt`. The host load was between 5 and 10 and the runs were at `nice -n 5`. The references are the thresholds of that signoff run.

| change | sample | CPU | queries | thresholds against the existing bench |
|---|---|---|---|---|
| none (existing bench) | nominal | 339 s | 66 | identical |
| `trtol=7`, separate ckr driver, first bracket +-64 ps | nominal | 150 s | 68 | path 2 at -21.05 against -18.52 ps |
| default tolerances, same | nominal | 111 s | 70 | path 2 at -21.99 against -18.52 ps |
| separate ckr driver, first bracket +-64 ps | nominal | 239 s | 69 | +0.5 to +1.1 ps on every path |
| separate ckr driver, ckr near 2.3 ns | sample 1 | 219 s | 66 | a different sample (port skew -4.10 against +3.78 ps) |
| ref pulse of 1.9 ns, read at 3.9 ns | nominal | 262 s | 66 | paths 5 and 7 +0.10 ps, the others identical |
| ref pulse of 1.9 ns, read at 3.9 ns | sample 1 | 273 s | 65 | path 0 +0.09 ps, path 7 +0.10 ps, the others identical |
| as above, resolution 0.2 ps | nominal | 320 s | 58 | within 0.05 ps, path 5 +0.15 ps |
| as above, resolution 0.2 ps | sample 1 | 321 s | 57 | within 0.05 ps |

The bench now shortens the ref pulse of every query to 1.9 ns, so ckr rises at 2.86 ns (tt, extraction). q was read at 3.9 ns in the runs above, 1.04 ns after the retiming edge against 1.13 ns before; the bench reads it at 5.5 ns, because the model fit's own search showed that the drawn TDC at ss has not moved q 1.1 ns after ckr. The TDC sees the same ref rise, ckr fall and fb rise as before, and the delay-line reset that follows the early ref fall happens while fb is high and the sampling latches hold. Both runs kept zero missing codes (step 12.10 against 12.08 ps nominal, 10.97 against 10.97 ps for sample 1), and the supply power and port skew are unchanged because the full-cycle run is untouched.

The search also stops at a bracket of 0.2 ps instead of 0.1 ps, which saves one query a path. No threshold moved by more than 0.15 ps, both runs kept zero missing codes, and the largest DNL went from 0.200 to 0.192 LSB nominal and stayed at 0.496 LSB for sample 1. The CPU of these two runs is higher than that of the 0.1 ps runs, probably because they ran side by side on a busier host, so the query and iteration counts are the figures to compare. Together the two changes cut the work of a search by about a fifth (11% fewer iterations in the single query above and 12% fewer queries). If a corner or sample sits within 0.1 ps of a missing code, the resolution should go back to 0.1 ps.

The other changes were dropped for these reasons:

- Looser tolerances move thresholds by up to 3.5 ps, as on the schematic (see the note on the time step).
- With a separate driver for ckr the thresholds shift by up to 1.1 ps, probably because the ckr fall moves against the sampling edge. The added kit devices also gave a different mismatch sample under the same seed, which suggests that the mismatch draws follow the devices of the deck. The bench must therefore keep its device list unchanged.
- A first bracket of +-64 ps that widens at its edge took 68 to 70 queries against 66, probably because the bisection points no longer fall where several paths share them.

The search is close to its lower bound in queries. Once the paths are apart, every query halves the bracket of one path, so 0.2 ps from a 12 ps spacing needs about 6 queries a path. A threefold cut therefore needs a different search, for example interpolating a continuous quantity such as the sampling-latch node at the fb edge, which was not tried.

The search has since moved to the sampling latches and to a session that chooses each query from the ones before (see the note on the threshold search on the sampling latches). The short queries described above are no longer used.

## Extraction: where a run's CPU goes

The sign-off set runs the bench 63 times, and 60 of them are mismatch samples. We timed the parts of a run at tt on the nominal and first sample headers of `signoff sim signoff/zintap.toml tdc --corner tt`, through the search's own session with the CPU of ngspice read before and after each step (host load 9 to 10).

| part | CPU |
|---|---|
| ngspice start-up with the kit models | 2.6 to 2.9 s |
| full-cycle query, nominal (to the end of the cycle, with the supply record) | about 8.8 s |
| full-cycle query, sample (to the retimed q at 12 ns) | 5.7 to 6.1 s |
| one query | 2.9 to 3.2 s |
| of which the operating point | 0.18 s |
| of which 0 to 0.29 ns, before the first edge | 0.38 s |
| of which the edges, 0.29 to 1.55 ns | about 2 s |
| of which the wait for every latch to resolve | 0.2 to 0.9 s |

The deck has 2485 equations, and device evaluation takes three quarters of the analysis time, at about 4 ms a Newton iteration. A query takes about 130 accepted points at the bench's tolerances.

A sample cannot take fewer than nine queries with the full-cycle one. Its verdict needs a query in every gap between neighbouring thresholds and one beyond each end of the line, and a query lands in one of these nine places only. The former search already takes 9 to 12, and 9.5 on average on made-up thresholds with mismatch. A sample therefore costs at least 2.7 + 6 + 8 × 3 = 33 s at tt, so the 60 samples need at least 33 CPU minutes on this deck, whatever the search.

## Other cuts tried

- The delay-stage output crossing at mid-supply, read in the full-cycle query, as an estimate of each threshold. The offset between the two goes from 166 to 184 ps across the paths at tt, so an estimate carried from one resolved path misses the next by 2 to 4 ps. The guided search took more queries than the former one, and a sample at ff took 29 queries against 10.
- The level of the delay-stage output or of the latch input at a fixed time after the clock, from a query with fb 200 ps late so that no latch closes early. Calibrated on one path it misses the others by 1 to 2 ps at best.
- A line of evenly spaced thresholds to place a sample's queries in the gaps. On made-up thresholds it took 9.3 to 11.2 queries against 9.4 to 9.9 for the former bisection.
- `option bypass=1`. A query took 4% less CPU and the latch rates moved.
- Starting each query from a saved state just before its first edge. ngspice-45 has no `savesnap` or `loadsnap`.
- Reading the decisions earlier. Paths 5 to 6 ps from a threshold resolve 300 to 480 ps after the clock, and the search already reads at 310 ps and then every 184 ps.

The cuts that remain would change what a sample measures: fewer samples, looser tolerances for the samples (a third of the iterations, with thresholds moved by up to 3.5 ps), or no retimed q in a sample's full-cycle query (about 3 s a sample).
