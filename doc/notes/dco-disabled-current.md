# DCO supply current while disabled

While `en` is low, `xoff_p` holds `bias_p` at vdd and `xfilt_pre` holds the DAC's gate line at
vss, and the wide lvt devices of the starve path sit off with most of the supply across them.
The DCO bench now prints the DCO's own supply current with `en` low as `disabled_ua`, from an
operating point at 125 °C at the end of its tuning deck, with the codes at the point near
750 MHz. At the ff corner this is the case of the design review (fast devices, 1.89 V, 125 °C).

| Corner, supply, temperature | Disabled current |
|---|---|
| ff, 1.89 V, 125 °C | 1.75 uA |
| ff, 1.89 V, 27 °C | 0.031 uA |
| ss, 1.71 V, 125 °C | 0.16 uA |
| ff, 1.71 V, 125 °C (DCO bench at the crossing) | 1.1 uA |
| tt, 1.8 V, 27 °C | 0.004 uA |

Of the 1.75 uA at ff, the lvt mirror `xbias_nm` (128 × 12 um) carries 0.27 uA, and the other
lvt devices less than 1 nA each. At 3.3 uW it is small against the 28 mW that the specification
allows and against the DCO's own 2 to 3 mW when running, so the series switch in the `bias_p`
mirror that the design review suggests is not needed. The figures are the same for the DCO
before and after the filter change of the random jitter note, since the new capacitor has no
DC path.

Run: the DCO and the bias block with `en` low, operating point (schematic), at each corner of
the table, and `disabled_ua` of `bash bench/dco/run.sh` at the crossings.
