# TDC layout: step grown by the drawn wiring

Once the offset was near zero, the extracted TDC gave a step of 12.53 ps at ff, 15.79 ps at tt and 20.70 ps at ss, against the specification's 7 to 21 ps. The schematic with its wire loads had given about 10 ps at tt. The drawn s and d nodes carry 10 to 12 fF of wiring each and the reference spine about 60 fF, so every delay stage is slower and the spread between the strongest and the weakest drive grows with it. The slow corner was left with 0.3 ps of margin. Seen with bench/tdc/run.sh on the netlist of `signoff extract signoff/tdc.toml zintap_tdc` at each corner.

We narrowed the spread of the drive widths and kept the mean of 1/w, so that each path's deviation of 1/w from the mean is 0.75 of what it was. A factor of 0.75 puts the ss and ff figures at the same ratio from their limits. The widths went from 19.26 ... 7.38 um to 16.12, 14.22, 12.68, 11.42, 10.36, 9.52, 8.72 and 8.02 um. The reference spine then carries 91.06 um of drive gate, so the feedback dummy xfbdn went from 65.14 to 83.09 um to keep fbb loaded like rb.

| run (extracted) | tt step (ps) | ss step (ps) | ff step (ps) | tt offset (ps) |
|---|---|---|---|---|
| old widths, xafn 8 um | 15.79 | 20.70 | 12.53 | -5.0 |
| narrowed widths, xfbdn 83.09 um, xafn 9 um | 11.96 | 15.26 | not run | -24.0 |
| same, xafn 11.5 um | 12.08 | 15.28 | see the layout note | +0.5 |

The schematic without wire loads now has a smaller step than the drawn block, and is no longer what the specification's tdc_step judges.
