# DCO fit point without an operating point at ff

The first fit at ff with the DCO of four tracking bits stalled in its detail deck. At band 3, fine 63, with the ring held by its initial condition, ngspice reported that dynamic gmin stepping, true gmin stepping and source stepping all failed, and went on to a transient operating point, which had run for 9 minutes of CPU on that one point when the run was stopped (`CORNER=ff RUN_TAG=t4 NOISE=0 bash bench/model/run.sh`, schematic). The bands deck at the same corner also needed true gmin stepping at several points.

Fix: the fit's DCO decks set `rshunt=1e12`, a 1 TΩ shunt on every node. The same point then converged by dynamic gmin stepping and ran its 20 ns in 38 s of CPU, with the ring running at 804 MHz by 19 ns. A shunt of 1 TΩ draws under 2 pA at 1.89 V, far below any current in the DCO.

Runs: the band 3, fine 63 point cut from that deck, with and without the option.
