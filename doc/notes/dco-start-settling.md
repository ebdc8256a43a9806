# DCO: settling after enable

The first landing's DCO crept by about 1% over 2 us after its enable edge (see the note on the DCO swap into the loop). Its slow nodes were the tracking cells: four stacked 12 um devices carrying tens of nA, whose inner nodes took microseconds to settle and pulled on `iref` through their gates. The steering DAC has no stacked cells, and the creep is gone at tracking code 0.

Bias and DCO enabled together at 10 ns, tt, band 7, fine 27, tracking 0, the codes and the enable through kit buffers:

| Window after enable | Frequency (MHz) |
|---|---|
| 0.4 to 0.5 us | 753.73 |
| 0.6 to 0.7 us | 753.70 |
| 0.9 to 1.0 us | 753.83 |
| 1.4 to 1.5 us | 753.61 |

The spread is ±0.015% (±0.08 fine LSB), about the resolution of a run with 80 ps steps. The bias holds `iref` near vdd for 120 ns after enable, and the ring starts 230 ns after enable.

The tracking reference is now the slowest node. Its diode (sixteen fine units, about 1.3 pF with the tracking cells) is pulled down from vdd by two fine units, about 0.8 uA, so `iref_trk` is still 3 mV (8% of the tracking current) off at 0.8 us and settles at about 1.0 us. At tracking code 0 this does not move the frequency. At code 7 the tracking current reaches 7/8 of a fine LSB only at the end of the 1 us wait, so a larger reference current or a start-up pull-down on `iref_trk` is the next step if the acquisition uses the tracking bits within the first microsecond.

Seen in a 2 us transient of zintap_bias and zintap_dco with the DCO bench's loads (schematic, 80 ps steps).

The tracking reference has since been replaced by sixteen slices of one fine unit on the cells' own gate line (see the note on the tracking carry), so this slow node no longer exists.
