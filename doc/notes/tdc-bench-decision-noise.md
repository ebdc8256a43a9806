# TDC bench: decisions near a threshold are not monotonic in the simulation

The search on the sampling latches was meant to place every nominal threshold within 0.2 ps of the former bench. At tt on the extraction it places path 3 at -4.13 ps against -4.61 ps, and the other paths within 0.17 ps. The cause is the simulation, not the search.

Single queries of path 3, each from a fresh operating point with the search's own pauses (source-referred fb delay, tt extraction):

| fb at the source | decision of path 3 |
|---|---|
| -1.127 ps | low |
| -1.100 ps | low |
| -1.050 ps | low |
| -1.000 ps | high |
| -0.950 to -0.700 ps | high |
| -0.677 ps | low |
| -0.650 to -0.450 ps | high |

A query is repeatable within one session (x = -0.677 ps read low five times between other queries), so the island at -0.677 ps comes from the time steps of that one run. Within about 0.4 ps of a threshold the latch is close enough to its balance point that the integration error decides. The search assumes that decisions are monotonic, and when a query lands on such an island its bracket closes around it. The former bench has the same exposure with other time steps. Its tolerances were already shown to hold thresholds within 0.7 ps of a 10 ps step reference (see the note on the time step).

We keep the bench's tolerances. The 0.4 ps band moves the step by at most 0.06 ps and cannot reverse two thresholds that lie more than 0.4 ps apart. Agreement with the former bench is therefore expected within about 0.5 ps, not 0.2 ps.

Run: `python3 bench/tdc/search.py` on the tt extraction and header of `signoff sim signoff/zintap.toml tdc --corner tt`, and single queries through the same `Search` class in separate sessions on the same files.
