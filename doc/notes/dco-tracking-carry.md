# DCO: tracking carry into the fine code

The tracking DAC must add up to exactly one fine step, so that a carry from the top tracking code
into the next fine code moves the frequency by one tracking step. The three-bit DAC gave a
tracking step of 0.1262, 0.1300 and 0.1318 of a fine LSB at tt, ss and ff, so such a carry moved
only 0.59 to 0.92 of a tracking step, and the loop model's check against the linear transfer
failed at N = 14. The model needs the step within about 1.5% of its nominal value.

## Cause

Two errors added up.

- The tracking cells ran from their own reference, two fine units mirrored through an nfet pair
  into a pfet diode of sixteen units. The diode's drain sat near 1.2 V below vdd and the cells'
  drains 0.3 to 0.5 V below it, and the nfet pair's drains differed by about 0.4 V.
- The fine DAC itself was not linear at the carry. Every fine cell had one minimum switch, so
  fine5 pushed 32 units through the same switch as fine0 pushed one. Its unit drains sat at
  1.14 V against 0.83 V for fine0 (tt), and the step from fine 31 to 32 came out 3.5% short of one
  unit. A tracking DAC made of exact fractions of a unit would still miss that step.

## Fix

- Every fine cell has one minimum switch finger per unit (`m` of 1 to 32 on the switches), so all
  unit drains sit at one voltage and the step from 31 to 32 is one unit.
- The tracking DAC is one fine unit on the common gate line, whose drain is split into sixteen
  slices. A slice is a steering pair of w = 0.42 um, l = 2.4 um, a sixteenth of the W/L of a fine
  finger, so the unit's drain sits near those of the fine cells and the slices stay in
  saturation. Bits 0 to 3 steer one, two, four and eight slices, and the sixteenth always goes
  to the dump. The separate tracking reference is gone.
- A fourth tracking bit comes with it, so a tracking step is 1/16 of a fine step. At ff near
  500 MHz one tracking step of the three-bit DAC moved the feedback edge by 10.6 ps in one
  reference cycle, more than the 9.88 ps TDC step.

## Results

The DAC alone was run at DC with the starve and dump nodes held at 0.615 and 0.620 V (band 7,
20 uA into `iref`). The carry is the step from fine 31 with tracking code at its top to fine 32
with tracking code 0, in tracking steps.

| DAC | Corner | Tracking LSB over fine 31 to 32 | Carry (tracking steps) |
|---|---|---|---|
| three bits, own reference | tt | 0.1304 | 0.67 |
| three bits, own reference | ss | 0.1319 | 0.59 |
| three bits, own reference | ff | 0.1299 | 0.70 |
| four bits, slices with minimum switches | tt | 0.0659 | 0.41 |
| four bits, slices with minimum switches | ss | 0.0807 | 0.05 |
| four bits, slices of l = 2.4 um, fine switches as before | tt | 0.0647 | 0.47 |
| four bits, slices of l = 2.4 um, one fine finger per unit | tt | 0.06243 | 1.02 |
| four bits, slices of l = 2.4 um, one fine finger per unit | ss | 0.06251 | 1.00 |
| four bits, slices of l = 2.4 um, one fine finger per unit | ff | 0.06239 | 1.03 |

With minimum slice switches the unit's drain sat only 20 to 75 mV above the starve node, so the
slices ran in triode and split the current unevenly. The last three rows move by under 0.1%
when the starve node is held anywhere from 0.55 to 0.70 V.

The DCO bench reads the tracking step as the mean over tracking codes 0 to 15 at fine 31, because
a single step is only about 1.5e-4 of the frequency and its figure scatters by several percent
between runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| tracking step over fine step (`trk_ratio`) | 0.0622 | 0.0625 | 0.0626 |
| fine span (band steps) | 2.104 | 2.185 | 2.039 |
| toggle 31/32 (fine LSB) | 0.0245 | 0.0037 | 0.0358 |
| toggle tracking LSB (fine LSB) | 0.0009 | 0.0017 | 0.0008 |
| feedback-edge shift of one tracking step near 500 MHz (ps) | 4.77 | 4.15 | 5.73 |
| drift (%) | -2.49 | -2.03 | +2.14 |
| power (mW) | 0.92 | 0.79 | 1.06 |

Before the change the bench read 0.1262, 0.1300 and 0.1318 for the ratio, 2.111, 2.174 and 2.046
for the fine span and 0.026, 0.016 and 0.003 for the 31/32 toggle. The one-step shift near
500 MHz at ff falls from 10.6 ps to 5.73 ps, against the TDC step of 9.88 ps there.

The signoff tool's runs on the changed cells (`signoff sim signoff/zintap.toml dco --corner tt`, ss
and ff) meet every DCO row, with a ratio of 0.0624, 0.0625 and 0.0626 and a fine span of 2.077,
2.178 and 2.039. These figures are from the DCO before its filtered reference, which
keeps the slices and the switch fingers and reads 0.0624, 0.0624 and 0.0623 (see the note on the
filtered reference with a fast start).

## Runs

- DAC alone: a DC deck of the DCO's band, fine and tracking cells and their switch drivers, codes
  as DC levels, on the schematic.
- DCO bench: `bash bench/dco/run.sh` at tt, ss and ff with the changed DCO in the run folder's
  cells, schematic, then the sign-off runs above.
