# Transistor DCO in the loop: frequency creep after enable

Each leaf block was put into the stand-in loop on its own at tt (`RUN_TAG=swap_X BEHAVIOURAL="..." bash bench/loop/run.sh`). The TDC, the BB-PFD, the divider, and the bias with the output buffer each locked, with the lock flag at cycles 22, 25, 22 and 27. The DCO did not. Its first feedback edge came 298 ps late instead of 50 ps, and the error grew by about 280 ps a cycle until the logic saw eight overflows and restarted. The whole transistor deck failed the same way, starting 576 ps late.

Cause: the DCO's frequency creeps for microseconds after its enable edge. At band 7, fine 32, with an ideal 20 uA sink in place of the bias, it read 739.6 MHz 200 ns after enable, 742.5 MHz at 500 ns, 745.8 MHz at 1 us and 749.0 MHz at 1.9 us. The node `iref` moved by 7.8 mV over that time. Started from its operating point with the enable already high and the ring kicked by an `.ic`, the same DCO runs at 749.20 MHz within 0.01% from 100 ns to 2 us. The bench's preset measurement started the DCO close to its operating point, but in the loop the logic enabled it only about 450 ns before the run, so the preset was 1 to 2% off.

Fix in the bench: the loop starts from preset voltages, as the verification plan allows. Bias and DCO start at their operating point with the ring kicked, and a kit OR gate holds their enables high until the logic's first write enables them. The DCO preset deck starts the same way, so the preset code and the loop see the same DCO. The creep itself is still in the design. It affects the cold start, which waits 1 us for bias and DCO, and is listed in `signoff/pending` until the DCO settles within that wait.

With preset voltages the DCO swap still did not lock. The phase error started at -470 ps and jumped by several hundred picoseconds from one cycle to the next (-673, -524, -1238 ps), which the stand-in divider's counting of the transistor DCO's edges is suspected of. The stand-in divider was also changed twice on the way: it now holds its output low in restart, and its first edge never falls on the release itself. The cause of the jumps is not found yet.
