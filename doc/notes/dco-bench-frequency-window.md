# DCO bench: frequency read over a fixed window

The DCO bench's fine span at tt came out at 1.995 band steps on a candidate DCO whose only
change was on the filtered gate line, against 2.062 on the tree and the specification's 2. The
two runs gave the same waveform at the failing point (band 3, fine 0): every edge agreed within
0.1 ps. The bench read 568.77 MHz from one and 565.66 MHz from the other, because the run ends
within 0.1 ps of an edge, and `zmeas period` counted 11 edges in one file and 12 in the other.

The reading jumps by so much because the ring is still speeding up when it is read. Each point
starts from the DC solution, and at band 3, fine 0 the period falls from 1998 ps in the first
cycle to 1711 ps in the fourteenth, still 0.3% a cycle at the end. Any figure read from whole
edges up to the end of the run can then move by about 0.5% when an edge crosses the end.

`frequency` in `bench/dco/run.sh` now reads the mean frequency from its first edge to 3 ns
before the end of the run, with the phase at that time interpolated between the edges around
it, as the code-activity points already did. The figure no longer jumps, so a circuit change
that leaves the waveform alone leaves the figure alone. The window ends one to four periods
earlier than before, so the band figures fall by up to 1%. The f_low figure is the lowest
frequency of the first band that reaches 500 MHz. At ss the top of band 1 fell from just above
500 MHz to 496.4 MHz, so f_low moved to the bottom of band 2.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| f_low (MHz) | 394.1 | 390.6 | 391.9 | 436.0 | 465.4 | 461.1 |
| f_high (MHz) | 1228.0 | 1219.7 | 1023.1 | 1019.3 | 1475.5 | 1465.9 |
| overlap (%) | 53.0 | 55.2 | 55.7 | 56.7 | 53.7 | 53.6 |
| fine span (band steps) | 2.062 | 2.156 | 2.136 | 2.207 | 2.108 | 2.095 |
| drift (%) | -2.58 | -2.49 | +1.99 | +1.97 | +2.10 | +2.07 |

Both columns are the tree's DCO, read from the same waveforms (the last DCO bench runs at each
corner, schematic). The tracking ratio, the toggles and the settling come from other points and
do not change.

The ring's drift in these windows is a limit of the bench as it stands. The band points read
the frequency a few tens of ns after the start, while it still rises by 0.3 to 0.7% a cycle at
low bands. The fine span and the overlap compare points that are read alike, so
they are less affected than f_low and f_high. Longer points would cost CPU time that the bench
does not have (see the bench CPU note).

Run: `bench/dco/run.sh`'s measurement part on the waveforms of the runs at tt, ss and ff, with
the old and the new `frequency`.
