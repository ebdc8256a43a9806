# Flow: run time over the bench's limit

The flow bench has a limit of 30 minutes with two cores. The first complete run (`RUN_TAG=try4 bash bench/flow/run.sh`, figures script by hand, machine shared with other runs at a load of about 10 on 8 cores) took 45.8 minutes of wall time and 50.9 minutes of CPU time, so it would time out under sign-off.

| Stage | Wall time (min) |
|---|---|
| Synthesis | 2.0 |
| Floorplan, with the flow's setup repair | 1.4 |
| Placement | 2.3 |
| Clock tree and the repair after it | 2.0 |
| Global route, with its own pin access (7.1) and repair (2.8) | 11.1 |
| Detailed route, with its own pin access (8.4) and five iterations (17.8) | 26.7 |
| Fill and final report | 0.7 |

Pin access takes about 8 CPU minutes each time for 279 to 291 unique instances in 3,899 groups, and it is run twice, once by the global route step and again by the detailed router. The detailed router starts from 2,178 violations, mostly shorts on met1, and reaches zero after five iterations of up to 5 minutes each.

The repair passes work on the filter's setup miss (doc/notes/flow-filter-setup.md), which cannot be repaired. Limiting the setup repair to the worst 5% of the failing endpoints (TNS_END_PERCENT) cut the repair after the clock tree from 223 to 92 seconds. Once the filter meets timing, the floorplan, clock tree and global route repairs should take under a minute together, but the two pin access passes and the detailed route alone still take about 35 minutes on this machine, so the bench needs a longer limit or a faster route.

A second run with a smaller die (CORE_UTILIZATION 55 and PLACE_DENSITY 0.65 in place of 40 and 0.55) and without the repair after global route (SKIP_INCREMENTAL_REPAIR), on the logic as changed since, took 37.3 minutes of wall time and 61.6 minutes of CPU time at a lower machine load (build/flow/try5, `make finish` in $FLOW_HOME with those variables added). Pin access took 8.5 CPU minutes again, and the detailed route took 25.8 minutes with five iterations from 2,422 violations and a second pass of three from 49, so the smaller die gained nothing and the settings were not kept. Hold stayed met (+0.077 ns) without the repair after global route.

With the two-stage filter the repairs have little left to do (55 s after global route), but the run is still over the limit. The flow bench with one core (`FLOW_CORES=1 RUN_TAG=landed bash bench/flow/run.sh`, at nice 10 until global route, host load about 10 on 8 cores) took 68.7 minutes of wall time and 61.0 minutes of CPU time. Pin access in the global route step took 14.8 minutes of wall time (9.3 of CPU), and the detailed route 45.5 minutes on one thread, with its own pin access and 9 iterations from 2,750 violations to 0, 5 of them left for the stubborn-tile passes. The bench under sign-off runs with two cores (NUM_CORES 2), which the detailed router uses. We found no setting that shortens the route without changing its result: the pin access of the global route step is unconditional in the flow's script.


The bench now gives the flow four cores by default (`FLOW_CORES`, passed as NUM_CORES), since the detailed router and pin access use them and their CPU time stays the same, and its sign-off limit is 90 minutes, so that a run on a loaded CI host ends with figures rather than a time-out. The bench's wall time is still over the 30 minutes planned, and the row flow_bench_time stays open.
