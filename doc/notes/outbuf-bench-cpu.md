# Output buffer bench: CPU time

The output buffer bench took 413 s of CPU at tt (`signoff sim signoff/zintap.toml outbuf --corner tt`), and sign-off runs it six times, at three corners for its rows and three more for the planted latch-phase fault. Its one deck held both buffers for the whole 531 ns: the one whose enable is swept across the input edge, and the one whose input stops and restarts, whose events end about 290 ns in.

The stop and restart now have a deck of their own, which ends twelve cycles after the last rise of en2. Every figure is unchanged at tt (stop_clear_min_ns 4.679 against 4.68 and stop_clear_max_ns 5.576 against 5.577, the rest identical), and the bench took 225.5 s of CPU on a less loaded host.
