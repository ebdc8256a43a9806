# Divider: slow feedback edge in the first cut

The first cut of the divider took its output through a kit NOR2 (reset gate) and a kit `buf_4`, and its input through an inverter of 0.5/1 um. The feedback edge came 336 ps after the input edge at tt (1.07 GHz, N = 15) and 443 ps after it at ss (1.71 V, 125 °C, 1.3 GHz), from a single-divider transient with a kit driver on the input and a kit buffer, a kit flop and 10 fF on the output.

Most of that delay was in the kit cells, whose high-threshold PMOS are slow to pull up, and in the small input inverter driving the twelve clock gates. The reset gate is now a NOR2 of our own with pfet_01v8 in series (3 um each), followed by two inverters (1.5/2 and 3/6 um), and the input inverter is 1/2 um. The same transients then gave 241 ps at tt and 312 ps at ss, and the divider bench (`CORNER=tt bash bench/divider/run.sh`) gives 265 ps at tt with its heavier load.
