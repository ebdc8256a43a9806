# TDC bench: outputs read before the drawn retiming flop settled

With the clock drivers resized for the drawn wiring, the threshold search at tt on the extraction ended with every threshold at +200 ps. Every query had read q low. Seen with `signoff sim signoff/tdc.toml tdc --corner tt`, on the extracted layout.

A single query with fb 150 ps late showed the path deciding correctly (h0 at 1.79 V) and the retiming master holding it (m0 at 1.73 V), but at the read time of 11.2 ns q0 was still at 0.19 V. ckr rose at 10.87 ns, ckrb fell only at 11.12 ns because of its 100 fF bus, and q0 crossed mid-supply at 11.27 ns. In the schematic ckrb lagged ckr by 93 ps and q settled before 11.2 ns.

The logic samples q on the next rising edge of ckr, 20 ns later, so the 0.4 ns of retiming does not matter in the loop. The bench now reads q at 12 ns, 1.1 ns after ckr rises, which leaves room for the slow corner. The next search at tt gave a step of 14.69 ps with no missing code.
