# TDC: sizing for missing codes under mismatch

The drawn TDC missed the specification's row tdc_missing_codes. Samples 4, 8 and 19 had one missing code at each of tt, ss and ff (see the TDC layout note on a missing code under mismatch). Since the same seeds failed at every corner, we looked for the devices whose threshold mismatch moves one path against its neighbour.

## Which devices move a threshold

In the kit's models, mismatch is a shift of the threshold voltage alone, with a sigma of 3.356 mV·um (nfet) or 5.856 mV·um (pfet) over sqrt(W·L). The nfet's shift is further scaled up for short and narrow devices, which makes a 0.5/0.15 nfet about 44 mV and a 1/0.15 nfet about 20 mV.

We measured the sensitivity of each threshold on the schematic at tt. A 30 mV source was put in series with the gate of one device in each path, a different device in each path, and the searched thresholds were compared with the nominal run. A gate offset of +30 mV acts like a threshold shift of -30 mV. The sigma of each device times its sensitivity gives its share of the threshold's spread.

| device | size (um) | sigma (mV) | shift for 30 mV (ps) | share of the spread (ps) |
|---|---|---|---|---|
| xf n, latch feedback | 0.5/0.15 | 44 | +1.37 | 2.0 |
| xb p, threshold buffer | 4/0.5 | 4.1 | +8.79 | 1.21 |
| xt p, sampling gate | 2/0.15 | 10.7 | +2.34 | 0.83 |
| xa n, drive (path 0, path 5) | 16.12/0.3, 9.52/0.3 | 1.8, 2.4 | -4.30, -7.81 | 0.26, 0.64 |
| xm n, decision inverter | 1/0.3 | 10.6 | -1.75 | 0.62 |
| xg n, loop switch | 0.5/0.15 | 44 | +0.39 | 0.57 |
| xt n, sampling gate | 1/0.15 | 20 | +0.40 | 0.27 |
| xa p, reset | 1/0.15 | 15 | -0.39 | 0.20 |
| xf p, xg p, xm p, xb n, xc | | | below 0.4 | 0.2 or less each |

The shares add up to about 2.7 ps for each path, so the difference of two neighbouring thresholds has a sigma near 3.9 ps against the schematic's nominal step of 9.2 ps (2.4 sigma). Over seven pairs and twenty samples a miss is then expected about once, and the extraction fared worse with three. The drive devices play a small part, so the narrowing of the drive widths for the drawing was not the main cause.

These figures come from `bash bench/tdc/run.sh` at tt, with the run's netlist edited for each run (one series source a path), on the schematic.

## Resizing

We enlarged the devices with the largest shares. Where the strength of a device sets a delay, its W/L was kept or the change was balanced on the extraction.

| device | before (um) | after (um) | reason |
|---|---|---|---|
| xf n | 0.5/0.15 | 1.5/0.45 | same strength, nine times the area |
| xg n, xg p | 0.5/0.15 | 1.5/0.45 | same strength, nine times the area |
| xb p | 4/0.5 | 7/0.65 | 2.3 times the area, d rises close to its old time on the extraction |
| xt p | 2/0.15 | 4/0.15 | twice the area |
| xm n, xm p | 1/0.3, 2/0.3 | 2/0.3, 4/0.3 | twice the area |
| xafn | 11.5/0.3 | 13.4/0.3 | recentres the thresholds on the extraction |
| xfbdn | 83.09/0.3 | 81.2/0.3 | keeps fbb loaded like rb |

The gate-offset runs repeated on the new sizes (xb p at 8/0.5, scaled to 7/0.65) give these shares:

| device | share of the spread (ps) |
|---|---|
| xa n, path 7 (scaled from path 0) | 0.74 |
| xb p | 0.65 |
| xt p | 0.64 |
| xm n | 0.36 |
| xt n | 0.27 |
| xa p | 0.20 |
| xf n, xg n | 0.18 each |
| xg p | 0.09 |

The spread of a path is now about 1.3 ps, and the difference of two neighbours has a sigma near 1.85 ps. That is 5.1 sigma at the schematic's step of 9.4 ps. Scaled by the ratio that the extraction showed before (2.05 against 2.4 sigma), we expect about 4.3 sigma on the drawn block. The estimate is linear and leaves out devices that interact, so the mismatch row on the extraction remains the check. The drive devices xa n are now the largest share, and they are the next to enlarge if more margin is needed.

## Centring on the extraction

Every size change moved the thresholds far more on the extraction than on the schematic, because the drawn d and x nodes carry wiring that the schematic lacks. The runs below are `bash bench/tdc/run.sh` at tt with SIGNOFF_NETLIST set to an extracted netlist. Tries b to f edited the device sizes in that netlist before the layout was redrawn.

| try | xb p | xt p | xafn | step (ps) | offset (ps) |
|---|---|---|---|---|---|
| before | 4/0.5 | 2/0.15 | 11.5 | 12.08 | +0.57 |
| a, drawn | 8/0.5 | 4/0.15 | 15.6 | 11.21 | -62.7 |
| b | 7/0.65 | 2.8/0.21 | 15.6 | 11.81 | +46.8 |
| c | 7/0.65 | 3.6/0.15 | 15.6 | 12.16 | +14.0 |
| d | 7/0.65 | 4/0.15 | 15.6 | 12.14 | +11.6 |
| e | 7/0.65 | 4/0.15 | 17.6 | 11.77 | +21.5 |
| f | 7/0.65 | 4/0.15 | 13.4 | 12.13 | -2.5 |

Try a was centred on the schematic alone, where its offset stayed within 1.3 ps of the old one. On the extraction its wider xb p raised d 53 ps earlier. The sampling gate's strength moves the centre by about 30 ps between a W/L of 13 and 24, because x lags d through it. A wider xafn makes the clock earlier, so the thresholds move later, by about 8 ps a micron at tt and 10 ps at ss.

An earlier schematic try with xb p at 8/1, xm at a length of 0.6 um and a shorter load gate moved every threshold by about +220 ps, out of the search window, because the long buffer and the heavier x node slowed the data edge by 100 ps.

## Results on the drawn block

The drawn TDC with try f's sizes passes `signoff run signoff/tdc.toml` (DRC in Magic and KLayout, LVS, extraction, tdc_step at each corner and the crossed-paths fault). Its area is 18440 um2 against 17963 um2 before.

| corner | step (ps) | offset (ps) | step before (ps) | offset before (ps) |
|---|---|---|---|---|
| tt | 12.11 | +9.13 | 12.08 | +0.57 |
| ss | 15.74 | +0.29 | 15.32 | -15.9 |
| ff | 9.47 | +5.47 | 9.29 | +0.74 |

With `signoff sim signoff/zintap.toml tdc --corner tt` and `--corner ss` the extracted TDC has no missing code in any of the 20 mismatch samples at either corner. The ff corner was not run. A mismatch run refines the thresholds only until neighbouring brackets stand apart, so it gives the verdict but not the margin, which was not measured on the extraction.

The offset of the drawn netlist came out 11.6 ps later than in try f, whose edited netlist kept the three fingers of xafn from try d. A variant with xafn at 12.1 um and xfbdn at 82.46 um, drawn and run through `signoff run signoff/tdc.toml` (SIGNOFF PASS, 18383 um2), comes within 3.3 ps of the old centre at every corner:

| corner | step (ps) | offset (ps) |
|---|---|---|
| tt | 12.08 | -1.05 |
| ss | 15.72 | -12.59 |
| ff | 9.60 | -2.38 |

Its mismatch row has not been run. The extraction numbers its devices afresh whenever the drawing changes, so the same seeds give other draws and the result at 13.4 um does not carry over sample by sample.

In the clean-clone CI run of commit 7e5d777 the drawn TDC with these sizes had no missing code in any of the 60 mismatch samples (20 at each of tt, ss and ff), with nominal steps of 12.11, 15.74 and 9.47 ps and offsets of +9.13, +0.29 and +5.47 ps.
