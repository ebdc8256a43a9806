# DCO phase noise: filtered DAC reference and a quieter starve path

The DCO's phase noise at tt was about 15 dB above what the jitter budget allows. The
architecture's budgets give the DCO 8 ps rms of the specification's 15 ps at tt. Through a
high-pass at the loop's 1 MHz bandwidth that needs L(1 MHz) near -93 dBc/Hz, and the schematic
estimate (`bench/noise/run.sh`) gave -78.2 dBc/Hz. Almost all of it is noise in the current that
every stage shares, carried as frequency modulation through the starving devices.

We lowered it with three changes, which together bring L(1 MHz) to -93.0 dBc/Hz at tt:

- a low-pass filter between the reference diode `xref` and the common gate of the DAC cells,
  with a switch that shorts it for about 1.3 us after enable,
- nfet_01v8_lvt for the nfet starving devices and their diodes,
- four times the DAC current and four times the starve and dump diodes, at the same stage
  current.

The rms jitter through a second-order high-pass at 1 MHz falls from 35 to 6.9 ps, and through a
first-order one from 49 to 20 ps. Two points remain open. At ss the DAC reference is still several
percent off 1 us after enable, and the filter's start-up needs more work (see Start-up). The
DCO bench figures are from the cells before the ring was narrowed to its current size.

Every figure here is from the schematic. Phase noise figures are estimates by the method of the
noise estimate note, not noisy transients.

## Sources before the change

The estimate's starve deck holds the `ring3` stage at mid-supply and gives each device's current
noise into the node. The shared bias terms at tt, band 7 fine 30, were:

| Device | Block | L(100 kHz) | L(1 MHz) | L(10 MHz) |
|---|---|---|---|---|
| `xno1`, `xno2` (each) | bias, output mirror | -61.8 | -83.5 | -107.7 |
| `xbias_n` | DCO, starve diode | -61.4 | -88.0 | -111.1 |
| `xref` | DCO, reference diode | -64.5 | -88.7 | -113.3 |
| `xp5` | bias | -70.2 | -90.9 | -116.9 |
| `xpb` | bias | -72.5 | -93.3 | -117.9 |
| `xbias_nm` | DCO, starve mirror | -67.4 | -93.9 | -117.6 |
| `xr2` | bias, resistor | -74.2 | -94.2 | -119.9 |
| `xs3_ns` | DCO, own starving device | -68.3 | -94.9 | -118.1 |

Everything upstream of the DAC cells' gate line is filtered by the first change, since no code
moves that node. What remains is the nfet flicker and thermal noise of `xbias_n`, `xbias_nm`
and the stages' own `xs*_ns`. A larger gate area helps it little (four times the area of all of
them at the same W/L gave 2 dB) and slows the starve node, so we took the other two changes.

## Changes

| Device | Change | Reason |
|---|---|---|
| `xfilt_r` | res_high_po_0p35, l = 400 (400 kohm), from `iref` to `iref_f` | with the cell gates (about 10 pF) a pole near 40 kHz |
| every cell source and `xtref_src` | gate on `iref_f` instead of `iref` | behind the filter |
| `xfilt_sw` | nfet w = 2 across `xfilt_r`, gate `kick` | shorts the filter for start-up |
| `xkick_dn1` to `xkick_dn5` | five nfets w = 0.42 l = 8 in series from `kick` to vss, gate `en` | slow ramp of `kick` after enable (a single nfet of l = 20 gives NaN at ss, 125 C) |
| `xkick_up` | pfet w = 0.42 from vdd, gate `en` | resets `kick` high while disabled |
| `xkick_c` | nfet gate capacitor w = 20 l = 20 on `kick` | sets the ramp, switch off near 1.3 us at tt |
| `xbias_n`, `xbias_nm`, `xdump_n`, `xs1_ns` to `xs5_ns` | nfet_01v8_lvt | flicker several times lower in the kit's models |
| `xbase`, `xfloor`, band, fine and tracking cells with their switches, `xsum_sw`, `xdump_sw` | m four times | four times the DAC current |
| `xbias_n`, `xbias_nm`, `xbias_p`, `xdump_n` | m = 128 | same current density, sixteen times a stage |
| `xpa`, `xpb` in the bias block | w 9 to 6.6 and 12 to 13 | the lvt starve path tilts the temperature slope, a smaller PTAT share restores it |

The tracking reference keeps its two fine units, so the tracking cells (m four times) stay at an
eighth of a fine unit.

## Attempts

The screen runs only the estimate's starve deck (7 s) and combines it with the stage terms,
elasticity and frequency of the first full estimate. It also counts the resistors, which the
estimate leaves out (see below). HP1 and HP2 are the rms jitter from 10 kHz to 25 MHz through a
first- and a second-order high-pass at 1 MHz.

| Variant | L(100 kHz) | L(1 MHz) | L(10 MHz) | HP1 ps | HP2 ps | Run |
|---|---|---|---|---|---|---|
| as drawn | -55.0 | -78.2 | -102.3 | 48.6 | 35.1 | full estimate |
| filter 200 kohm and a 3.4 pF gate capacitor | -53.5 | -84.5 | -108.2 | 38.2 | 17.0 | screen |
| same, with DAC and diodes x4 | -58.9 | -89.8 | -112.8 | 22.7 | 9.3 | screen |
| lvt starve path alone | -56.7 | -78.6 | -102.7 | 43.9 | 33.5 | screen |
| lvt and four times the DAC, no filter | -57.2 | -80.2 | -111.4 | 36.1 | 24.3 | screen |
| filter 200 kohm and 3.4 pF, lvt | -54.7 | -87.0 | -109.5 | 31.6 | 13.4 | screen |
| filter 400 kohm, lvt, DAC x1 | -52.8 | -85.9 | -109.5 | 38.1 | 15.0 | screen |
| filter 400 kohm, lvt, DAC x2 | -55.6 | -89.9 | -111.9 | 28.2 | 9.8 | screen |
| filter 400 kohm, lvt, DAC x3 | -58.1 | -91.8 | -113.2 | 23.4 | 7.9 | screen |
| filter 400 kohm, lvt, DAC x4 (chosen) | -60.3 | -93.0 | -114.0 | 20.3 | 6.9 | full estimate with resistors |
| chosen, with the bias block's slope restored | -60.4 | -93.0 | -113.9 | 20.0 | 7.0 | full estimate with resistors |
| as drawn at ss | -54.7 | -76.9 | -102.7 | 54.1 | 40.4 | screen |
| chosen at ss | -60.4 | -92.3 | -113.1 | 20.6 | 7.6 | screen |
| as drawn at ff | -55.0 | -79.1 | -102.3 | 46.7 | 32.2 | screen |
| chosen at ff | -60.2 | -93.9 | -115.3 | 19.9 | 6.3 | screen |
| as chosen, 1 Mohm | -63.9 | -93.5 | -114.0 | 16.9 | 6.5 | screen |
| as chosen, plus a 6.7 pF gate capacitor | -63.0 | -93.4 | -114.0 | 17.0 | 6.5 | screen |

The full estimate of the chosen variant with the slope restored found band 6, fine 33
(750.0 MHz). As printed by the script it gives -65.6, -93.7 and -113.9 dBc/Hz, 13.5 and 6.4 ps,
a flicker corner of 64 kHz and a kick linearity of 1.06. The filter resistor then adds its thermal noise below the pole, which the
table includes.

The filter trades the wideband noise of the bias block for the resistor's noise below 40 kHz,
which the gate capacitance holds to kT/C. Through the first-order high-pass that low-frequency
part still counts, so HP1 stays near 20 ps unless the gate line gets far more capacitance. A
type-II loop removes it (HP2 6.9 ps), and the loop model's own transfer decides between the two.

## DCO bench

`bench/dco/run.sh` with the netlist built from the changed cells, schematic. These runs were made
on the ring with 12 um pfets and 6 um nfets and a PTAT share of 6 um, before the ring was
narrowed. The change carried over to the current cells has the phase noise screen (-92.2 dBc/Hz
at 1 MHz against -77.5 as drawn) and the temperature points below, but no bench run yet.

| Figure | tt as drawn | tt changed | ss as drawn | ss changed | ff as drawn | ff changed |
|---|---|---|---|---|---|---|
| f_low (MHz) | 416.3 | 391.2 | 446.0 | 423.4 | 422.4 | 457.8 |
| f_high (MHz) | 1111.6 | 1135.9 | 935.0 | 943.3 | 1327.0 | 1372.2 |
| overlap (%) | 54.0 | 53.6 | 55.2 | 55.1 | 52.7 | 52.2 |
| fine span (bands) | 2.115 | 2.080 | 2.163 | 2.110 | 2.063 | 2.004 |
| kdco (MHz/LSB) | 1.49 | 1.51 | 1.12 | 1.23 | 1.86 | 1.95 |
| tracking ratio | 0.1295 | 0.1260 | 0.1298 | 0.1165 | 0.1261 | 0.1261 |
| toggle fine (LSB) | 0.024 | 0.010 | 0.032 | 0.009 | 0.019 | 0.007 |
| toggle tracking (LSB) | 0.0005 | 0.0021 | 0.0004 | 0.0010 | 0.0018 | 0.0010 |
| settle (ns) | 9.3 | 5.28 | 8.9 | 5.77 | 8.8 | 5.36 |
| drift (%) | -2.83 | -2.98 | -4.49 | -4.49 | +2.20 | -2.27 |
| power (mW) | 1.16 | 3.55 | 0.99 | 2.90 | 1.34 | 4.24 |

At ff the fine span is 2.004 bands against the specification's 2, so it has lost most of its
margin there, and the tracking step near 500 MHz grows from 10.6 to 11.1 ps of feedback-edge
shift. The larger diodes settle the starve node faster, so the code step settles in about half the
time. Power rises by 2.4 mW, inside the 4 mW that the architecture's budgets give the DCO with its DACs. The drift stays
at the edge of the specification's 3% at tt, as before, because the curvature over temperature
(about -2.9% at both ends) is unchanged, and ss misses it by the same 1.5% as before. The
columns as drawn come from the same bench on the cells before the change. The ss column changed
ran on the same cells with the switch drivers' pass gates at their previous 0.42 um.

## Start-up

At enable the cell gates (about 10 pF) slew from vdd on the 20 uA of `iref` alone, about 0.7 us,
and the filter would then settle with 4 us. The switch keeps the diode on the gate line until
`kick` ramps below about 1.25 V. A transient of the bias block and the DCO with the ring held
gives the starve node's error after enable (as drawn, it is settled to 0.03 mV within 0.6 us):

| Cells, corner | 0.5 us | 1 us | 2 us | 3 us | 5 us |
|---|---|---|---|---|---|
| ring 12/6 um, tt | -7.9 mV | -0.13 mV | -0.06 mV | | -0.02 mV |
| ring 12/6 um, ss | -64 mV | -2.6 mV | -0.34 mV | | -0.16 mV |
| ring 12/6 um, ff | -1.1 mV | -0.15 mV | -0.11 mV | | -0.04 mV |
| current ring, tt | -8.4 mV | -0.21 mV | -0.13 mV | -0.09 mV | -0.05 mV |
| current ring, ss | -77 mV | -4.5 mV | -1.1 mV | -0.87 mV | -0.56 mV |

The lvt starve diode runs in weak inversion, so 1 mV on `bias_n` is about 2% of stage current.
At ss on the current cells the band search would start 1 us after enable with the DCO about 7%
slow, and 3 us after enable it is still about 1.5% slow. The sequencer's wait of 50 reference
cycles is therefore too short at ss, and a longer wait alone is not enough. The switch fades while
the slow tail of the bias block and the gate slew are still under way at ss. A stronger or longer
short (a wider `xfilt_sw`, a larger `xkick_c`) or less gate capacitance on `iref_f` (fine cells of
l = 1.5 at their old m instead of l = 6 at m four times) are the next steps, and neither has been
run.

A second attempt, with the gate line held at vss while disabled and a wider bypass, is in the
note on the filtered reference with a fast start.

## Temperature slope

The lvt starve path lowers the cold end. On the ring with 12 um pfets and 6 um nfets it moved the
frequency at band 7, fine 19 at tt from -2.94% at -40 C to -3.89% at -40 C and -1.43% at
125 C, and a PTAT share 2.4 um smaller brought it to -2.82% and -2.98%. On the current ring
(8 um and 4 um, PTAT share 9 um) the same change of the PTAT share (`xpa` 6.6 um, `xpb` 13 um)
gives, against the corner's own temperature:

| Corner, code | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt, band 7 fine 19 | -1.94% | 0 | -2.68% |
| ss, band 10 fine 22 | -1.11% | +2.19% | 0 |
| ff, band 4 fine 22 | 0 | +1.83% | -1.63% |

These are single points, not the DCO bench.

## Limits

- `bench/noise/estimate.py` reads only the vectors named `onoise.*`. ngspice names resistor
  noise `onoise_r.*`, so the estimate leaves out every resistor, including `xr1` and `xr2` of the
  bias block (-94.2 and -96.4 dBc/Hz at 1 MHz as drawn) and the new filter resistor.
- The screen keeps the first estimate's elasticity, frequency and stage terms (at ss and ff
  those of that corner's estimate as drawn), and holds the stage at band 7, fine 30 at every
  variant and corner.

## Runs

- Estimates: `CORNER=tt bash bench/noise/run.sh` on the cells as drawn, and the same
  `bench/noise/estimate.py` call with `--netlist` on the changed cells (code found by the script).
- Screen: the estimate's `starve_noise` deck alone on each variant at band 7, fine 30.
- DCO bench: `CORNER=tt bash bench/dco/run.sh` and `CORNER=ss`, with the changed cells in the
  run folder's `cells.spice`.
- Start-up: the bias block and the DCO with `en` stepped at 0.1 us and `ring1` held low, trap,
  10 us, the DC solution with `en` high as reference.
- Temperature: one transient a temperature at band 7, fine 19 through the estimate's
  `frequency_points`.
