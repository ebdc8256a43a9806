# DCO: frequency creeping after start-up

With 1 um starving devices and diodes of the same size as one stage source, the period at
band 7, fine 63 drifted from 1299 ps at 30 ns to 1288 ps at 146 ns after start-up (0.9%).
The PMOS bias line carried about 12 pF of gate and only one stage current, so it settled with a
time constant of several tens of ns. The bench read frequencies a few percent off depending on
the window, and in the loop the frequency would settle as slowly after each code change.

The fix is 0.5 um starving devices (a quarter of the gate area for the same W/L) and bias
diodes that carry four times a stage current. The period now settles to 1e-4 within about
25 ns, and the bench measures points near 750 MHz from the tenth rising edge on.

Seen at tt in a 150 ns transient at band 7, fine 63 from the deck that
`CORNER=tt bash bench/dco/run.sh` generates.
