# Lock flag after a ratio change

After a CTRL write changed N from 15 to 10, the state output showed BAND_SEARCH one cycle before the lock flag fell. The lock detector cleared its register on the edge after the sequencer left TRACK.

The lock output is now the detector's register gated by the TRACK state, so it falls on the same edge as the state changes.

Run: `bash bench/logic/run.sh` (RTL, no corner), case ratio.to_10_restarts_search.
