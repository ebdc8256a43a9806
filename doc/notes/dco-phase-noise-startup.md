# DCO phase noise: filtered DAC reference with a fast start

This is the second attempt at the filtered DAC reference of the phase-noise note. The filter,
the lvt starve path and the fourfold DAC are kept as they were. The first attempt left the DAC's
gate line 4.7 mV off at the starve node 1 us after enable at ss, about 33 fine LSB, because the
gate line (the cells' gates, about four times its old area) was pulled down from vdd by the
20 uA of `iref` alone, and the bypass faded before the line had arrived.

## Start-up

- While disabled the gate line `iref_f` is held at vss (`xfilt_pre`). The filter resistor and the
  bypass both hang from `filt_m`, which an nfet (`xfilt_en`) cuts from `iref` while disabled, so
  no current flows from vdd through the diode and the resistor.
- At enable the diode `xref` pulls the line up through the bypass. Below its operating point the
  diode carries far more than 20 uA, so the line arrives in a few hundred ns instead of
  slewing down from vdd.
- The bypass switch and `xfilt_en` are 8 um wide, against 2 um before, so that their resistance
  stays below the diode's 1/gm.
- The bypass fades as `kick` ramps down, as before. It is mostly off 1 us (ff) to 2.5 us (ss)
  after enable, slowly enough that its channel charge goes to the diode side.

The table gives the starve node (`bias_n`) against its DC value after enable, in a transient of
the bias block and the DCO with `ring1` held low, band 7, fine 30. One fine LSB moves `bias_n` by
0.109 mV at tt, 0.140 mV at ss and 0.092 mV at ff (DC, fine 30 to 31, with the 1.05 um fine units).

| Cells, corner | 0.5 us | 1 us | 2 us | 5 us | 10 us |
|---|---|---|---|---|---|
| first attempt, ss | -77.8 mV | -4.66 mV | -1.12 mV | -0.58 mV | -0.20 mV |
| fast start, 2 um bypass, ss | +2.59 mV | +0.152 mV | +0.040 mV | +0.032 mV | +0.016 mV |
| fast start, tt | +0.065 mV | +0.012 mV | +0.038 mV | +0.056 mV | +0.019 mV |
| fast start, ss | +0.293 mV | -0.007 mV | +0.002 mV | +0.044 mV | +0.032 mV |
| fast start, ff | +0.026 mV | +0.032 mV | +0.065 mV | +0.040 mV | +0.012 mV |

From 1 us after enable the error stays within 0.065 mV at every corner, at most 0.7 fine LSB
(ff, 2 us) and 0.36 fine LSB at the start of the band search. The slow remainder is the
bypass's charge as it fades, which the loop follows. The unfiltered DCO settles to 0.001 mV at
1 us at ss in the same deck.

## DCO bench

`bash bench/dco/run.sh` on copies, schematic. Two rows failed on the way.

- With the fourfold DAC the fine span fell to 2.021 band steps at tt. The fine units (and the
  tracking unit with them) were widened from 1.05 to 1.1 um, which raises every fine step by
  about 5% and leaves the tracking ratio alone: 2.053 at tt, 2.142 at ss and 2.017 at ff.
- The lvt starve path and the bias block's smaller PTAT share raise the frequency at -40 C, and at
  ff the lowest frequency became 501.6 MHz against the specification's 500 MHz. The base current
  (`xbase`, and `xfloor` with it) went from 88 to 80 units: 465.4 MHz at ff.

| Figure | tt before | tt after | ss after | ff after |
|---|---|---|---|---|
| f_low (MHz) | 396.5 | 394.1 | 391.9 | 465.4 |
| f_high (MHz) | 1217.3 | 1228.0 | 1023.1 | 1475.5 |
| overlap (%) | 53.5 | 53.0 | 55.7 | 53.7 |
| fine span (band steps) | 2.077 | 2.062 | 2.136 | 2.108 |
| tracking ratio | 0.0624 | 0.0624 | 0.0624 | 0.0623 |
| toggle 31/32 (fine LSB) | 0.025 | 0.023 | 0.027 | 0.042 |
| toggle tracking LSB (fine LSB) | 0.002 | 0.000 | 0.000 | 0.001 |
| drift (%) | -2.49 | -2.58 | +1.99 | +2.10 |
| settle after a code step (ns) | 14.8 | 6.5 | 14.2 | 7.9 |
| power (mW) | 0.92 | 2.72 | 2.25 | 3.22 |

The column before is the signoff tool's run of the DCO with four tracking bits and no filter.
The power rises by 1.8 mW at tt, inside the 4.0 mW that the architecture's budgets give the DCO.

## Phase noise

`bench/noise/run.sh` with the cells in its run folder, tt, schematic, estimate.

| Cells | Code | L(100 kHz) | L(1 MHz) | L(10 MHz) | HP1 (ps) | HP2 (ps) |
|---|---|---|---|---|---|---|
| three tracking bits, no filter (noise estimate note) | band 7, fine 24 | -55.0 | -78.1 | -102.3 | 49 | 36 |
| filter, fine units 1.05 um, base 88 units | band 5, fine 15 | -59.7 | -91.6 | -112.4 | 21.9 | 8.2 |
| filter, fine units 1.1 um, base 80 units (in the tree) | band 6, fine 0 | -59.9 | -91.6 | -112.4 | 21.7 | 8.2 |

HP1 and HP2 are the rms jitter from 10 kHz to 25 MHz through a first- and a second-order
high-pass at 1 MHz. The loop model integrates the spectrum through its own transfer. The last
two rows count the resistors, the first does not (see the note on resistor terms). A run of the
four-bit DCO without the filter through the same script was stopped to free its core and has no
figure. The filtered estimate is 1.4 dB short of the -93 dBc/Hz of the first attempt's screen,
whose stage terms came from the unfiltered estimate.

## Runs

- Start-up: the bias block and the DCO with `en` stepped at 0.1 us and `ring1` held low, trap,
  10 us, the DC solution with `en` high as reference.
- DCO bench: `bash bench/dco/run.sh` at tt, ss and ff with the changed cells in the run folder's
  `cells.spice`.
- Phase noise: `bash bench/noise/run.sh` with the changed cells in the run folder's
  `cells.spice`, tt.
