# TDC layout: sampling clock late after extraction

The first drawn TDC passed DRC and LVS, but its extraction failed the tdc bench at all three corners with "a threshold lies at the edge of the +-200e-12 s window". The search ended at -200 or +200 ps on every path. Seen with `signoff run signoff/tdc.toml`, on the extracted layout.

The schematic carried 8 fF for each of clk and clkb and 6 fF for ckrb. The extraction gave about 155 fF on clk, 160 fF on clkb and 100 fF on ckrb, counting coupling. Most of it came from the long metal2 tracks of the four clocks running side by side in every column, the ckr and ckrb buses laid next to each other, and the two H-trees. A single query at zero skew on the extraction put clkb's falling edge 0.74 ns after fb, against 0.46 ns in the schematic, while the delayed edges d0 to d7 came only 0.13 ns later than in the schematic. The sampling instant therefore sat about 250 ps behind the reference paths.

We changed the layout and the feedback side in steps, each measured with the same single query at tt on `signoff extract signoff/tdc.toml zintap_tdc`:

| change | clk / clkb total (fF) | sampling instant less mean d (ps) |
|---|---|---|
| schematic with its wire loads | 8 / 8 | 71 |
| first layout | 155 / 160 | 326 |
| flops at the column foot, ckr buses below, track pitch 0.7 um | 104 / 99 | 238 |
| a free track on both sides of each clock, vdd bus between ckr and ckrb | 95 / 95 | 214 |
| xck1 6/12 um, xck2 8/16 um, xckr 3/6 um | 95 / 95 | 167 |
| xbf 4/8 um, so that fr can drive the larger xck1 | 95 / 95 | 61 |

The last step was run through the threshold search (`signoff sim signoff/tdc.toml tdc --corner tt`). It gave a step of 14.69 ps with no missing code, but an offset of +72 ps (thresholds from +19.6 to +122.4 ps), so the single-query figure does not place the sampling instant exactly. The feedback pull-down xafn then set the offset, each value run through bench/tdc/run.sh at tt on the extraction:

| xafn (um) | offset at tt (ps) |
|---|---|
| 30 | +72.0 |
| 10.5 | +24.2 |
| 8 | -5.0 |

The drive widths were then narrowed (see the note on the step spread), which moved the offset to -24.0 ps with xafn at 9 um. At 11.5 um it is +0.5 ps at tt and -16.0 ps at ss.

The extracted wiring, not the schematic's estimate, now sets the sizes of the clock drivers and of xafn. The schematic without wire loads samples earlier than the drawn block.
