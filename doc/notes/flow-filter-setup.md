# Flow: setup miss through the loop filter

The logic misses setup at the slow corner by far more than the flow can repair. With ckr at 20 ns, the slow Liberty (ss, 100 °C, 1.60 V) and a 5% late derate, the worst path runs in one cycle from the TDC code at the q ports to the DAC register `u_filter.dac_q`. Arrival times at the slow corner after synthesis, with cell delays only:

| Point on the path | Arrival (ns) |
|---|---|
| q port (input delay) | 0.2 to 0.3 |
| product u = g·e complete | about 11 |
| integral sum, clamped | about 21 |
| `code_next` (three-operand sum, clamped) | 30.5 |
| `dac_q` D pin (sigma-delta carry and DAC sum) | 35.5 to 36.5 |

The time available is 19.5 ns (20 ns less 0.2 ns setup uncertainty and the flop's setup time). The same path misses at the fast corner (ff, -40 °C, 1.95 V) by about 1 ns.

## Attempts

- Stock synthesis (ABC target 20 ns against the typical Liberty, ripple adders from the platform's adder map). Setup slack at the slow corner was -17.0 ns after synthesis, -16.3 ns after the repair that follows the clock tree (91 buffers inserted, 273 cells resized), in build/flow/try1.
- ABC target of 10 ns (the 20 ns scaled by the ss to tt delay ratio) with the flow's swap of arithmetic operators (SWAP_ARITH_OPERATORS and OPENROAD_HIERARCHICAL, which offer Han-Carlson and Kogge-Stone adders). Setup slack after synthesis went from -17.0 to -16.0 ns, so the settings were not kept. Run by `make floorplan` in $FLOW_HOME with those three variables added, in build/flow/try2.
- The full flow with the measured input delays and the repair limited to the worst 5% of endpoints (`RUN_TAG=try4 bash bench/flow/run.sh`, then the figures script by hand): setup slack -16.46 ns at the slow corner and -1.04 ns at the fast corner on the routed layout, 97 failing endpoints. Hold is met (+0.075 ns), routing and antenna checks are clean.

These figures come from OpenSTA on the flow's netlist and parasitics, not from a transistor simulation.

## Cause

The filter computes the decode, the product, both shifts, two saturating sums and the sigma-delta in the cycle between the edge of ckr that retimes q and the edge that loads the DAC code. At the slow corner each sum of 19 to 25 bits with its clamp takes 8 to 10 ns, so the chain needs about 36 ns, and no sizing or adder architecture brings it within one period.

## Fix

The fix belongs to the logic's structure and is not yet made. From the arrival times above, one register stage is not enough: a register on u leaves about 25 ns, and registers on both u and `code_next` leave about 19.5 ns between them. The product and the shifts can leave the path without added latency if the proportional and integral steps for each of the nine error values are formed a cycle earlier from the registered gain, gear and shifts, so that the error only selects one. The two saturating sums then have to be shortened as well, for example by clamping from the carries of the sums rather than by comparing their results. Any added register stage adds a cycle of loop latency, which the loop model and the bandwidth rows must then carry.

## Two-stage filter in the logic

The two-stage filter is now in the logic (`logic-filter-pipeline.md`), and the register bus has a budget of 3 ns in and 3 ns out in `bench/flow/constraint.sdc`, which leaves 14 ns for the read multiplexer. The flow on that logic (`FLOW_CORES=1 RUN_TAG=landed bash bench/flow/run.sh`, one core, on a loaded host) gave these setup figures at the slow corner before routing.

| Stage | Worst setup slack (ns) | Worst endpoint |
|---|---|---|
| floorplan, after its repair | -0.011 | `u_lms.gain_acc` |
| clock tree, after its repair | +0.062 | `band[1]` |
| global route, after its repair | -0.441 (report -0.60, 47 endpoints) | `u_lms.gain_acc`, from `u_search.count_step` |

The path that remained runs from count_step through the table of ESTIMATE / count_step and the product with GAIN to the LMS's preset of gain_acc. The product is now registered in the LMS, and the synthesized netlist of that logic keeps +1.40 ns at the slow corner after the floorplan's repair (`make floorplan` in $FLOW_HOME with the bench's configuration). The full flow has not been run on it.

The routed layout of the run above (logic without that register) meets every check. These figures come from OpenSTA on the flow's netlist and routed parasitics.

| Figure | Value |
|---|---|
| violations (setup, hold, slew, capacitance, antenna, routing DRC) | 0 |
| worst setup slack, slow and fast corners (ns) | +0.121, +3.221 |
| worst hold slack, slow and fast corners (ns) | +0.241, +0.081 |
| detector hold slack (ns) | +0.136 |
| cells, area | 5667, 50,684.9 µm² |
| routed power, fast corner (mW) | 12.34 |

