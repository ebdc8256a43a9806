# DCO code steps settle too slowly for a swept fit

The first DCO fit stepped the codes through one transient, 20 ns a point, every band at five fine codes, with the divider and the output buffer as loads. At tt the frequency had not settled within a segment. These figures come from the schematic (transistor DCO with its loads, step limit 20 ps), over the first 200 ns of that deck:

| Code change at band 15 | Frequency before | Extreme after | 20 ns after the change |
|---|---|---|---|
| start from the operating point, fine 63 | - | 1110.8 MHz at 4 ns | 1092.8 MHz, settled value 1092.4 MHz |
| fine 63 to 48 | 1092.4 MHz | 1040.0 MHz at 14 ns | 1044.7 MHz and still rising |
| fine 48 to 32 | 1044.7 MHz (unsettled) | 1007.8 MHz at 12 ns | 1022.7 MHz and still rising |
| band 15 fine 0 to band 14 fine 63 | 984 MHz (unsettled) | 1271.5 MHz at 5 ns | 1121.9 MHz, settled value 1058.4 MHz |

A fine step of 16 LSB undershoots and recovers over more than 20 ns, and a change of band overshoots by about 20% before it settles. The deck also cost about 0.57 s of CPU for each ns simulated with the machine loaded, so the sweep of 80 points would have taken over 15 minutes of CPU for each corner.

Cause: the starve node and the DAC mirrors carry a time constant of several ns with some ringing, and a change of band switches large cells at once. This belongs to the DCO design. The loop changes the fine code every reference cycle in tracking, and a band step of the search is followed by a count over 33 cycles, so a transient of 20 ns moves the search count by a fraction of an edge.

Fix in the fit: each point now starts from its own operating point with the ring kicked, and is measured from 10 ns to 20 ns. Every band is taken at fine 0 and 63, and only the band nearest 750 MHz at five fine codes. The other bands take that band's curvature as a share of their own span. The DAC's response is fitted from an 8 LSB fine step at that band.

The step does not settle as a lag. At tt, band 7, fine 32 to 40, the frequency rises from 751.6 MHz to 788.9 MHz within 3 ns and decays to 761 MHz over about 40 ns, an overshoot of four times the step. The model therefore carries a kick κ, the excess at a code change over the change, beside the time constant τ:

| corner | κ | τ |
|---|---|---|
| tt | 4.2 | 13.0 ns |
| ss | 12.7 | 9.3 ns |
| ff | 8.7 | 5.0 ns |

An op-started point also carries the ring's slow start: at ss the frequency is still falling by about 0.1% over 10 ns after 30 ns (the start creep of the pending list), so the band law reads a few tenths of a percent high. The step's size is taken from the operating-point codes for the same reason.

The fit costs 677 to 848 s of CPU at tt, 890 s at ss and 924 to 1318 s at ff with the machine loaded by other runs (load average 10 on 8 cores), well above the few minutes planned, because each DCO point costs 6 to 25 s of CPU. A step limit of 33 ps in place of 25 ps did not make it faster.

Run that showed it: `CORNER=tt bash bench/model/fit.sh` with the swept deck of the first version of `bench/model/fit_dco.py`, and the edges of its waveform from `zmeas edges`.

With the DCO of steering DAC cells the same step settles as a plain lag: κ = -0.88 and τ = 2.0 ns at tt, κ = -0.52 and τ = 1.5 ns at ss.
