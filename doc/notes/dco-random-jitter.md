# DCO random jitter: the filter resistor's kT/C

The random jitter estimate at tt was 19.1 ps rms against the specification's 15 ps, with the DCO
at -91.6 dBc/Hz at 1 MHz and 18 to 19 ps of the total. The largest single source turned out to
be the thermal noise of the filter resistor `xfilt_r` on the DAC's gate line `iref_f`. Below the
filter's pole the line carries the resistor's full 4kTR, and over the whole band its noise
voltage is kT/C of the line, whatever the resistor's value. Through the loop's high-pass this
low-frequency part counts in full. A candidate doubles the line's capacitance with a pfet gate
capacitor, doubles the resistor, and doubles the capacitor of the bypass ramp so that the larger
line still settles before the bypass fades. It brings the estimate to 13.1 ps and meets every
row of the DCO bench at tt, ss and ff, but the starve node is still 1.9 fine LSB (tt) to 8.5 fine
LSB (ss) off 1 us after enable, when the band search starts, against 0.1 LSB on the tree. The
candidate is therefore not in the tree.

Every figure here is from the schematic. Phase noise and jitter are estimates from .noise and
simulated sensitivities (see the noise estimate note), and the jitter in ps is the loop model's
integration from 10 kHz to 25 MHz at 750 MHz.

## Sources on the tree's DCO

The per-device spectra come from the estimate's starve deck of the last tt run (band 6, fine 0,
749.7 MHz), combined as the estimate combines them. "Alone" is the loop model's DCO term with
that group's noise only, "without" the term with everything else.

| Group | L(1 MHz) (dBc/Hz) | Alone (ps) | Without (ps) |
|---|---|---|---|
| all | -91.6 | 18.1 | |
| filter resistor `xfilt_r` | -100.9 | 11.8 | 13.7 |
| starve diode and mirrors (`xbias_n`, `xbias_nm`, `xbias_p`) | -95.4 | 8.4 | 16.0 |
| own starving devices (`xs*_ns`, `xs*_ps`) | -96.4 | 7.5 | 16.5 |
| bias block | -108.3 | 5.8 | 17.1 |
| base and band cells | -101.3 | 4.5 | 17.5 |
| reference diode `xref` | -117.7 | 2.6 | 17.9 |

The resistor's term is flat in frequency noise up to the pole near 36 kHz, so it sets the
phase noise between 10 and 100 kHz (-61.4 of the total -59.9 dBc/Hz at 100 kHz) while it is
9 dB below the total at 1 MHz. The ring's switching devices add less than 1 ps. The unfiltered terms (starve diodes, own starving devices and the
base and band cells) together give about 12 ps, which is the floor of any change to the filter.

## Attempts

The screen reruns only the starve deck (8 s) and keeps the stage terms, elasticity and frequency
of the full estimate. The model's DCO term uses the tt fit of the model bench
(`build/run/model/tt_t6/fit.json`). Another tt fit (`tt_t4`) gives a DCO term 0.3 to 0.7 ps
lower. HP1 is the estimate's own rms jitter through a first-order high-pass at 1 MHz.

| Variant | L(100 kHz) | L(1 MHz) | HP1 (ps) | Model DCO (ps) |
|---|---|---|---|---|
| tree | -59.9 | -91.6 | 21.7 | 18.1 |
| resistor 800 um | -62.6 | -91.9 | 19.1 | 15.5 |
| capacitor 2,000 um² | -65.2 | -92.1 | 15.5 | 13.9 |
| capacitor 2,400 um² | -65.8 | -92.1 | 14.9 | 13.6 |
| capacitor 3,200 um² | -66.8 | -92.2 | 13.8 | 13.2 |
| capacitor 4,000 um² | -67.6 | -92.2 | 13.1 | 13.0 |
| capacitor 6,000 um² | -68.8 | -92.2 | 11.8 | 12.6 |
| resistor 600 um, capacitor 2,000 um² | -66.6 | -92.1 | 14.2 | 13.3 |
| resistor 800 um, capacitor 2,000 um² (candidate) | -67.4 | -92.2 | 13.3 | 13.0 |
| resistor 1,000 um, capacitor 4,000 um² | -69.5 | -92.2 | 11.0 | 12.5 |

The capacitor is a pfet gate (w = 20, l = 20, in units of 400 um²) from `iref_f` to vdd, so
that the line follows vdd as the cells' gates must. The resistor lengths are of
res_high_po_0p35 (400 um in the tree).

A larger capacitor alone costs start-up time. The line is charged through the bypass by the
diode `xref`, whose conductance at 20 uA sets a time constant of about 0.1 us on the tree's line
and 0.2 to 0.3 us on twice that capacitance. With the tree's ramp the bypass fades 1 to 3 us after
enable, before a larger line has arrived, and the rest then settles through the resistor. The
start-up deck (`bench/dco/startup.sh`, ring held, band 7, fine 30) gives the error of the starve
node `bias_n` in fine LSB:

| Variant, corner | 1 us | 2 us |
|---|---|---|
| tree, tt | 0.10 | 0.33 |
| tree, ss | -0.05 | 0.01 |
| capacitor 2,000 um², tt | 2.90 | 1.69 |
| capacitor 2,000 um², ss | 9.94 | 1.37 |
| capacitor 4,000 um², tt | 22.0 | 14.4 |
| capacitor 4,000 um², ss | 49.5 | 12.9 |
| capacitor 2,000 um², ramp capacitor doubled, tt | 1.85 | 0.06 |
| capacitor 2,000 um², ramp capacitor doubled, ss | 8.63 | 0.02 |
| candidate, tt | 1.87 | 0.05 |
| candidate, ss | 8.54 | -0.10 |

The candidate is the resistor of 800 um with 2,000 um² and the ramp capacitor doubled (`xkick_c`
m = 2). It gives the noise of the 4,000 um² capacitor and settles by 2 us. The larger resistor
only slows what is left after the bypass fades, which the doubled ramp makes small.

## Candidate

| Device | Change | Reason |
|---|---|---|
| `xfilt_c` | new, pfet_01v8 w = 20, l = 20, m = 5 (2,000 um²), gate on `iref_f`, the rest on vdd | about doubles the line's capacitance (cell gates about 2,090 um²), halves its kT/C |
| `xfilt_r` | l = 400 to l = 800 (about 890 kohm) | pole near 5 kHz, more of the resistor's noise below 10 kHz |
| `xkick_c` | m = 1 to m = 2 | the bypass fades about twice as late, after the larger line has arrived |

The full estimate (`CORNER=tt bash bench/noise/run.sh`, 648 s of CPU) found band 6, fine 0
(748.5 MHz):

| Figure | Tree | Candidate |
|---|---|---|
| L(100 kHz) (dBc/Hz) | -59.9 | -67.4 |
| L(1 MHz) (dBc/Hz) | -91.6 | -92.2 |
| L(10 MHz) (dBc/Hz) | -112.4 | -112.4 |
| HP1 (ps) | 21.7 | 13.3 |
| HP2 (ps) | 8.2 | 7.6 |
| model, DCO term, fit `tt_t6` (ps) | 18.10 | 13.01 |
| model, random jitter `rj_ps`, fit `tt_t6` | 18.13 | 13.06 |
| model, DCO term, fit `tt_t4` (ps) | 17.41 | 12.68 |

The random jitter row's figure of 19.1 ps came from another fit, on which the DCO term was 19.0
ps. Scaled by the same ratio it becomes about 13.7 ps, inside the specification's 15 ps. The
row's own figure comes from the model bench under sign-off, with its own fit and estimate.

The DC operating point does not change, since no current flows in the filter. The DCO bench
(`bash bench/dco/run.sh`, schematic, with the frequency window of the bench note) gives:

| Figure | tt tree | tt candidate | ss tree | ss candidate | ff tree | ff candidate |
|---|---|---|---|---|---|---|
| f_low (MHz) | 390.6 | 390.6 | 436.0 | 436.1 | 461.1 | 461.1 |
| f_high (MHz) | 1219.7 | 1219.7 | 1019.3 | 1019.5 | 1465.9 | 1465.9 |
| overlap (%) | 55.2 | 55.2 | 56.7 | 56.7 | 53.6 | 53.6 |
| fine span (band steps) | 2.156 | 2.156 | 2.207 | 2.206 | 2.095 | 2.095 |
| tracking ratio | 0.0624 | 0.0626 | 0.0624 | 0.0624 | 0.0623 | 0.0625 |
| toggle fine 31/32 (fine LSB) | 0.023 | 0.030 | 0.027 | 0.012 | 0.042 | 0.048 |
| toggle tracking LSB (fine LSB) | 0.000 | 0.001 | 0.000 | 0.002 | 0.001 | 0.001 |
| settle after a code step (ns) | 6.49 | 6.49 | 14.24 | 14.22 | 7.88 | 7.88 |
| drift (%) | -2.49 | -2.49 | +1.97 | +1.93 | +2.07 | +2.07 |
| power (mW) | 2.72 | 2.72 | 2.25 | 2.25 | 3.22 | 3.22 |
| cpu_s | 697 (wall) | 708 | 728 (wall) | 774 | 831 (wall) | 879 |

The tree columns are the last bench runs of the tree's DCO, read again with the bench's present
frequency window. With the window as it was, the candidate read a fine span of 1.995 at tt
through the edge count that the bench note describes, and 2.154 at ss and 2.025 at ff.

## Start-up of the candidate

`bench/dco/startup.sh` (see the start-up note) on the tree and on the candidate, error of the
starve node in fine LSB:

| Corner | 1 us tree | 1 us candidate | 2 us tree | 2 us candidate | peak mA tree | peak mA candidate |
|---|---|---|---|---|---|---|
| tt | 0.10 | 1.87 | 0.33 | 0.05 | 13.1 | 12.3 |
| ss | -0.05 | 8.54 | 0.01 | -0.10 | 9.96 | 9.46 |
| ff | 0.33 | 0.39 | 0.67 | 0.19 | 18.5 | 16.9 |
| ss, -40 °C | 0.09 | 0.70 | 0.31 | 0.04 | 6.99 | 6.95 |

From 2 us the candidate is closer than the tree, but at 1 us, when the band search starts, it
is up to 8.5 fine LSB off at ss, because the line's time constant through the diode (about
0.2 us) is twice the tree's. That is about a third of a band step, so the search can start one band
off near a band edge, and the loop must then cover it. We keep the tree's DCO until the start is
no worse than the tree's. Two ways remain, neither tried:

- more diode current during the bypass (a second diode and a second bias output, switched
  together by `kick`), which shortens the time constant without moving the DC point,
- a band search that waits about 2 us instead of 1 us.

The candidate also recovers more slowly from a disable of 20 to 60 ns, which the tree does not
survive either (see the start-up note).

## Runs

- Breakdown and screen: the estimate's `starve_noise` on each variant at band 6, fine 0, with
  the stage terms of the tree's full estimate (`CORNER=tt bash bench/noise/run.sh` on the tree's
  cells), and `build/model/zintap_model signoff --fit FIT --noise NOISE` on the result.
- Start-up: `CORNER=tt bash bench/dco/startup.sh` and `CORNER=ss`, on copies of the tree with
  each variant.
- Full estimate and DCO bench of the candidate: `CORNER=tt bash bench/noise/run.sh`, and
  `CORNER=tt bash bench/dco/run.sh`, `CORNER=ss` and `CORNER=ff`, on a copy of the tree.
