# DCO bench: tracking ratio read too early

With the ring of 8 um PMOS and 4 um NMOS and every DAC current scaled by 0.8, the bench read a tracking ratio of 0.1414 at ss and 0.1056 at ff, both outside 0.1125 to 0.1375, and 0.1256 at tt. The ratio came from three points of the tuning deck (the code near 750 MHz, the same with tracking code 7, and two fine codes up), each a transient from its own operating point read from the tenth edge on, about 13 ns after the start. The bias lines of that DCO settle in 12.6 to 14.8 ns (`settle_ns`), so each point still carried part of its start-up, and differently at each code. The fine step from the two fine codes up was 2.096 MHz at ff against a mean of 1.918 MHz over all bands.

The bench now takes the ratio, the edge shifts and the unit of the toggle figures from the held points of the code-activity deck, which are read from 30 to 90 ns with one time step for all. From the same runs they give 0.1262 (tt), 0.1300 (ss) and 0.1318 (ff), close to the 0.131 of the DAC alone with ideal starve and dump nodes at tt.

Run that showed it: `CORNER=tt|ss|ff bash bench/dco/run.sh` on the schematic, the ratios recomputed from its point_hold*.txt waveforms.

The held points are now read from 30 to 50 ns, one toggle period, and also give the tracking step and gain figures (see the bench CPU note).

## Time step of the held points

With the skewed level stage in the DCO's output, the bench read a tracking ratio of 0.0637 at tt
against the row's 0.06156 to 0.06344, where the DCO before the change read 0.0623. The level stage
carries no DAC current, so the ratio could not have moved. The held points ran at 50 points a
cycle, and the fine step that they gave differed by 2.4% between two runs whose DCOs differed
only in one dummy device's junction area (1.6287 and 1.6683 MHz at tt). Rerun at 200 points a
cycle, both DCOs read 0.0624, and at 100 points a cycle 0.0625 (new) and 0.0623 (before).

The code-activity deck now runs at 100 points a cycle. It reads 0.0625, 0.0626 and 0.0624 at tt,
ss and ff, and takes about 20 s longer a corner.

Runs: `signoff sim signoff/zintap.toml dco --corner tt` before and after, and copies of its
code-activity deck with the step divided by two and by four (schematic).
