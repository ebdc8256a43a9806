# Transistor loop too slow at 200 points a cycle

The first loop bench ran a DCO preset search, a first pass up to the first feedback edge after the release, and the 50-cycle closed loop, all with a 6.6 ps step limit (200 points a 750 MHz cycle). The whole transistor deck costs about 13 ms a time step on this machine with other runs going, so the closed loop alone would take about 48 minutes a corner and the whole bench over 70, against 45 minutes allowed.

Measured on the DCO with its loads over 500 ns at tt (same machine load):

| step limit | CPU | DCO frequency |
|---|---|---|
| 6.6 ps | 286 s | 735.018 MHz |
| 13.3 ps | 159 s | 734.973 MHz |
| 26.6 ps | 91 s | 734.775 MHz |

Fix:
- The loop runs once. It stops at the first feedback edge after the release, moves the reference so that its next edge comes 50 ps before the following feedback edge, and resumes (`stop when`, `alter @vref[pulse]`, `resume`). This removes the first pass.
- The step limit is 13.3 ps (100 points a cycle). The preset DCO measurement uses the same limit and loads, so the 60 ppm that the step costs in frequency cancels between preset and loop.
- KLU is on for these transients (27% faster on the DCO deck). KLU is not used for `.noise`.

The TIE figure from this run is taken at 100 points a cycle. It stays pending in any case until the TDC is extracted.

Runs that showed it: `CORNER=tt bash bench/loop/run.sh` and the DCO deck of that bench with the three step limits.
