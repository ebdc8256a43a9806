# DCO: frequency not monotonic in the DAC current

With starving devices of nfet_01v8_lvt and pfet_01v8_lvt at 0.5 um, sized for a few hundred uA,
the frequency fell as the band code rose over part of the range (band 3 at 635 MHz, band 4 at
597 MHz with the DAC current up by 7.5 uA). We did not separate the causes. The lvt devices at
0.5 um have a low output resistance, and their drain voltage swings with the ring, so the stage
current depends on the ring state as much as on the mirror.

A second cut with small standard-Vt starving devices (16 um and 40 um wide at 1 um) was monotonic
but slow: 290 MHz at 65 uA. Each device conducted only during its own stage's edge. With wide
devices the drain junctions hold charge between edges, a stage draws its bias current through the
whole cycle and the frequency is close to linear in the current. The fix is standard-Vt starving
devices at 0.5 um, 96 um (NMOS) and 240 um (PMOS) wide per stage.

Seen at tt with the real bias and divider and a 10 fF stand-in for the output buffer, ngspice
meas over rising edges 6 to 26, the tt header of `CORNER=tt bash bench/dco/run.sh`.
