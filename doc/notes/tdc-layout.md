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

`signoff run signoff/tdc.toml` passes DRC (Magic's full rules and the kit's KLayout deck), LVS, extraction with capacitance only, tdc_step at every corner and the layout fault. The drawn block is 210.5 um by 87.6 um (18,440 um2) and carries 1,420 fF of extracted wiring.

| corner | step, extracted (ps) | missing codes | offset, extracted (ps) | step, schematic (ps) | offset, schematic (ps) |
|---|---|---|---|---|---|
| tt | 12.11 | 0 | +9.1 | not run | not run |
| ss | 15.74 | 0 | +0.3 | not run | not run |
| ff | 9.47 | 0 | +5.5 | not run | not run |

The extracted figures come from the tdc bench under `signoff run signoff/tdc.toml`, the schematic ones from `CORNER=<corner> bash bench/tdc/run.sh` on the schematic without wire loads. The schematic was not rerun after the resizing for mismatch.

Under mismatch the extraction has no missing code in 20 samples at tt and at ss, and ff was not run (see the note on sizing for missing codes).

Sizes changed for the layout: the clock drivers xck1 (6/12 um), xck2 (8/16 um), xckr (3/6 um) and the feedback inverter xbf (4/8 um) drive the drawn clock wiring, xafn (13.4 um) centres the offset, the drive widths are narrowed (16.12 to 8.02 um) and xfbdn (81.2 um) keeps fbb loaded like rb. The sampling latches and the threshold buffer xb p were enlarged for matching. The notes on clock wiring, step spread, retiming read and sizing for missing codes give the runs.
