# TDC layout

The TDC is drawn by one Magic script, `layout/zintap_tdc.tcl`, run by `make tdc-layout`. It paints the kit's nfet_01v8 and pfet_01v8 devices directly as diffusion, poly and contacts, with no device generator or router, and writes `build/layout/zintap_tdc.gds`. The script ends with a DRC pass in Magic's full rules and fails on any error. `make tdc-layout-plot` draws doc/plots/tdc_layout.png from the GDS.

## Floorplan

The block is a row of eleven columns: the feedback column, a dummy, paths 0 to 7 and a second dummy. Each column holds its devices in two stacks:

- a substrate tap strip with the vss rail (metal1) on the left,
- the nmos stack, every device with w along x and its fingers stacked in y,
- the metal2 tracks of the column's nets,
- the pmos stack in its own nwell,
- an n-tap strip with the vdd rail on the right.

Every source, drain and gate strip runs on metal1 straight to its track, or to the rail for vss and vdd. All eight path columns are drawn by the same code from the same table, and the tracks are assigned by net role, so the paths have the same wires. Only the finger width of the drive stage xa differs, with four fingers on every path. The retiming flops sit at the foot of each column and the drive stage at its head. The dummies repeat the drive stage and its load gate, with every terminal on its rail, beside paths 0 and 7.

Shared nets run outside the columns:

| net | layer | route |
|---|---|---|
| rb | metal3 | spine just above the columns, one equal tap in each column |
| clk, clkb | metal3 runs, metal4 risers | a binary tree each, every level tapped at its middle, fed from the feedback column |
| ckr, ckrb | metal3 | buses below the columns, with the vdd bus between them |
| vdd, vss | metal3 | buses below the columns, joined to every column's rails |

A clock track keeps the tracks on both sides free, which halves its coupling to the other clocks.

## Ports

| port | layer | place |
|---|---|---|
| vdd, vss | metal3 | left end of their buses |
| ref, fb, ckr | metal2 | foot of the feedback column's tracks |
| q0 to q7 | metal2 | foot of each path column's q track |

## Results

`signoff run signoff/tdc.toml` passes DRC (Magic's full rules and the kit's KLayout deck), LVS, extraction with capacitance only, tdc_step at every corner and the layout fault. The drawn block is 209.8 um by 85.6 um (17,963 um2) and carries 1,375 fF of extracted wiring.

| corner | step, extracted (ps) | missing codes | offset, extracted (ps) | step, schematic (ps) | offset, schematic (ps) |
|---|---|---|---|---|---|
| tt | 12.08 | 0 | +0.5 | 9.22 | -41.3 |
| ss | 15.28 | 0 | -16.0 | 12.05 | -51.8 |
| ff | 9.28 | 0 | +0.7 | 7.56 | -28.6 |

The extracted figures come from the tdc bench under `signoff run signoff/tdc.toml`, the schematic ones from `CORNER=<corner> bash bench/tdc/run.sh` on the schematic without wire loads. A search on the extraction takes about 300 s of CPU at tt against about 185 s on the schematic, both on a host loaded to about 15.

Under mismatch the extraction is not yet clean: one of seven samples at tt has a missing code (see the note on mismatch).

Sizes changed for the layout: the clock drivers xck1 (6/12 um), xck2 (8/16 um), xckr (3/6 um) and the feedback inverter xbf (4/8 um) drive the drawn clock wiring, xafn (11.5 um) centres the offset, the drive widths are narrowed (16.12 to 8.02 um) and xfbdn (83.09 um) keeps fbb loaded like rb. The notes on clock wiring, step spread and retiming read give the runs.
