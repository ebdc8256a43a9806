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
