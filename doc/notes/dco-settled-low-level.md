# DCO: no divider clock at the lowest bands in fast silicon at 125 °C

With ff transistors at 125 °C and 1.89 V, the DCO gave the divider no clock at any code below
about 630 MHz once the ring had settled, so N = 10 to 12 could not lock there. The DCO bench's
band points are read 5 to 28 ns after the ring starts, before the swing collapses, and it took
the frequency from dco_out's crossings without a divider on the output, so it did not see this.

The bench now holds a settled deck (`bench/dco/settled.sh`, row `dco_settled_divider`). At every
corner, at 125 °C and the corner's supply, it runs six of the lowest codes with the divider at
N = 10 and the output buffer into 0.5 pF, wired and loaded as in the top level, and reads them
from 120 ns on. A code is followed when the divider gives one edge for every ten of the DCO's and
clk_out one for each. Before the repair, at ff (`signoff sim signoff/zintap.toml dco --corner ff`,
schematic):

| Band, fine | dco_out low level (V) | DCO edges | Divider edges |
|---|---|---|---|
| 0, 0 | 1.357 | 0 | 0 |
| 0, 32 | 1.053 | 0 | 0 |
| 0, 63 | 0.722 | 42 | 0 |
| 1, 0 | 1.091 | 0 | 0 |
| 1, 32 | 0.736 | 42 | 0 |
| 2, 0 | 0.760 | 41 | 1 |

Six of six codes were not followed. At tt and ss at 125 °C every code was followed on the same
DCO.

## Cause

The ring's top stays within 0.1 to 0.2 V of vdd, and its low level is set by the drains of the
wide nfet starving devices. As those drains settle over the first 100 ns, the low level rises
to about 0.8 V at the lowest band currents in fast silicon at 125 °C (ring4 at 0.82 V and ring5
at 0.84 V at band 0, fine 0 on the repaired DCO). The level restorer was a plain inverter on
ring5 with a trip point of 0.93 V there, so its nfet was still on at the ring's low level, tap
rose only to 1.0 to 1.2 V and the output inverter was driven from a mid level.

## Fix

A skewed first stage (pfet 1/0.15, nfet 0.42/0.35) now reads ring4 and drives the old inverter.
Its trip point is 0.79 V at ss, -40 °C, 0.90 V at tt and 1.05 V at ff, 125 °C, so at ff and
125 °C it lies 0.23 V above ring4's low level. Taking ring4 keeps three inversions to the output,
so dco_out stays low while the ring is held and has no edge at enable. A dummy pair of the same
gate area hangs on ring5, so that ring4 and ring5 carry the same load.

## Attempts

| Change | Settled codes followed at ff, 125 °C | Drift, tt | Drift, ff |
|---|---|---|---|
| Before | 0 of 6 | -2.49 | +2.07 |
| Skewed restorer on ring5 in place of the inverter (pfet 3 um, nfet 0.42/0.5) | not run | not run | not run |
| Skewed stage on ring4, pfet 2/0.15, nfet 0.42/0.8 (trip 1.26 V at ff, 125 °C) | 6 of 6 | -3.66 | -4.02 |
| Same, pfet 1.5/0.15, nfet 0.42/0.5 | 6 of 6 | -3.42 | -3.51 |
| Same, pfet 1/0.15, nfet 0.42/0.35 | 6 of 6 | -3.21 | -3.15 |
| Same, with the dummy on ring5 (kept) | 6 of 6 | -2.78 | -2.20 |

Drift is the DCO bench's `drift_pct` (row `dco_drift`, ±3%), in percent. The first try drove
the output inverter straight from a weak pull-down and was too slow at ss. Every stage on ring4
moved the drift's 125 °C point down, because the bench reads it while the ring is still
speeding up after its start. The ring's own crossings moved with dco_out's (band 5, fine 43 at
tt: -2.51% at ring5 and -2.47% at dco_out before, -3.13% and -3.21% with the pfet 1/0.15
stage), so the shift comes from the ring's early trajectory with its load moved from ring5 to
ring4, not from the stage's delay. With the dummy on ring5 the point reads -2.74%. Read from
100 ns on, after the ring has settled, the stage with the pfet 2/0.15 changed the frequency from
27 to 125 °C at band 3, fine 38 at ff by 0.3% (-4.2% before, -4.5% after).

With the fix every DCO row holds at tt, ss and ff (drift -2.78%, +2.03% and -2.20%), and every
code of the settled deck is followed at each corner, also at -40 °C. The new stage brings
dco_out's duty cycle near 750 MHz from 37% low to 54% low at tt (39% to 51% at ff). At the lowest
codes, settled, dco_out is now low for up to 1.2 ns a cycle at ff and -40 °C and 1.8 ns at ss
and 125 °C, against the output buffer's stop-detector clear times of 2.8 and 8.3 ns there.

Runs: `signoff sim signoff/zintap.toml dco` at tt and ff for each attempt and at tt, ss and ff
for the fix (schematic), and scratch decks copied from the bench's tuning deck for the ring
crossings and the settled drift. The settled deck at -40 °C was a copy of `bench/dco/settled.sh`
with the temperature changed.
