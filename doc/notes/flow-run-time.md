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

A second run with a smaller die (CORE_UTILIZATION 55 and PLACE_DENSITY 0.65 in place of 40 and 0.55) and without the repair after global route (SKIP_INCREMENTAL_REPAIR), on the logic as changed since, took 37.3 minutes of wall time and 61.6 minutes of CPU time at a lower machine load (`make finish` in $FLOW_HOME with those variables added). Pin access took 8.5 CPU minutes again, and the detailed route took 25.8 minutes with five iterations from 2,422 violations and a second pass of three from 49, so the smaller die gained nothing and the settings were not kept. Hold stayed met (+0.077 ns) without the repair after global route.

With the two-stage filter the repairs have little left to do (55 s after global route), but the run is still over the limit. The flow bench with one core (`FLOW_CORES=1 RUN_TAG=landed bash bench/flow/run.sh`, at nice 10 until global route, host load about 10 on 8 cores) took 68.7 minutes of wall time and 61.0 minutes of CPU time. Pin access in the global route step took 14.8 minutes of wall time (9.3 of CPU), and the detailed route 45.5 minutes on one thread, with its own pin access and 9 iterations from 2,750 violations to 0, 5 of them left for the stubborn-tile passes. The bench under sign-off runs with two cores (NUM_CORES 2), which the detailed router uses. We found no setting that shortens the route without changing its result: the pin access of the global route step is unconditional in the flow's script.


The bench gave the flow four cores by default (`FLOW_CORES`, passed as NUM_CORES), since the detailed router and pin access use them and their CPU time stays the same. In sign-off the flow runs beside the three loop runs, which set the run's length, so it now takes two. Its sign-off limit is 90 minutes, so that a run on a loaded CI host ends with figures rather than a time-out. The bench's wall time is still over the 30 minutes planned, and the row flow_bench_time stays open.

## One pin access for both route steps

The global route step runs `pin_access` and leaves its access points in the database (5_1_grt.odb), and the incremental route after its repairs updates them for the cells that were resized or moved. The detailed router of this OpenROAD takes `-no_pin_access`, which skips its own pass and reads those points. We gave the router the flow's own arguments with that option added (`DETAILED_ROUTE_ARGS` in `bench/flow/config.mk`), and took it out again, for the reason below.

The detailed route then starts from the same state as before. Its first iteration ends with 3,204 violations, 1,770 of them shorts on met1, as in the stock flow, since both runs route the same database with the same access points. The global route databases of the stock run and of the run with the option are the same file (same hash), as nothing before the detailed route changed.

| Step, stock flow | CPU (min) | Wall, 1 thread (min) | Wall, 2 threads (min) |
|---|---|---|---|
| Synthesis to clock tree | 3.9 | 5.0 | 6.0 |
| Pin access in the global route step | 10.6 | 13.9 | 9.0 |
| Rest of the global route step | 1.7 | 2.1 | 2.2 |
| First iteration of the detailed route | 9.7 | | 7.5 |
| Second iteration (3,204 to 1,669 violations) | 9.0 | | 6.8 |

The detailed route of the stock flow repeats the same pin access on the same database, about 10.6 minutes of CPU, and that is what the option saves. The stock figures come from `FLOW_CORES=1 RUN_TAG=base1 bash bench/flow/run.sh`, stopped in the detailed route's pin access, and the detailed route from `FLOW_CORES=2 RUN_TAG=c1 bash bench/flow/run.sh` with the option, stopped in its third iteration. The host ran other benches at a load of 9 to 10 on 8 cores. Pin access hardly gains from a second thread: most of it is the pattern search over 3,659 groups of neighbouring cells, and its cost follows the number of unique cells (216) and of instances, so it will shrink less than the routing when the logic does.

## Less of met1 and met2 for the global route

The platform derates every routing layer by 0.2, and the global route then keeps nearly all wire on met1 and met2: 40% and 45% of their capacity against 5% and 10% of met3 and met4. The detailed router's first iteration finds most of its shorts on met1. We tried a derate of 0.5 on met1 and 0.3 on met2 in the global route step only (`PRE_GLOBAL_ROUTE_TCL`), so that placement is unchanged. Run from the clock tree database of the run above with one thread (`make finish` in $FLOW_HOME with that configuration, then the figures script).

| Figure | Stock derate | met1 0.5, met2 0.3 |
|---|---|---|
| global route usage, met1 / met2 / met3 | 40% / 45% / 5% | 54% / 51% / 14% |
| violations after the first iteration | 3,204 | 2,198 |
| shorts on met1 after the first iteration | 1,770 | 1,078 |
| violations after the second iteration | 1,669 | 957 |
| violations after iterations 3 to 6 | | 866, 240, 15, 0 |
| CPU of the whole detailed route to zero (min) | | 30.5 |
| CPU of the first and second iterations (min) | 9.7, 9.0 | 7.0, 6.9 |

The stock run had two threads and this one a single thread, so part of the CPU difference is the threads' overhead. The shorts fall by a third, but the third iteration, which reroutes every region with a shifted grid, gains little, so the number of iterations to zero and the timing figures on the routed layout decide whether the setting is kept. The detailed route reached zero violations after six iterations. The setting is not in the bench, as its run ended in the crash below before any timing figure.

## The reroute after antenna repair needs pin access

In the run with the lower derates, the check after the detailed route found antenna violations, and the flow inserted 3 diodes and called the detailed router again with the same arguments. With `-no_pin_access` the new diodes have no access points, and OpenROAD stopped on an assertion in `GuideProcessor::coverPins` (signal 6), so the bench failed. The stock flow computes the pin access again in that second call. Skipping the router's pin access is therefore safe only while the route needs no diode, which no setting can promise for a netlist that is still changing, and the option is not kept. It would need the flow to pass `-no_pin_access` to the first call only, or a pin access pass for the inserted diodes before the reroute.

