# Model bench: linear check fails at tt with the filtered DCO reference

In the clean-clone CI run the model bench failed at tt and ff, after the DCO took its filtered DAC reference and four tracking bits. The sweep's bandwidth at tt lies about 17% above the linear transfer at every ratio (1.12 to 1.59 MHz against 0.94 to 1.34 MHz), and the peaking 0.1 to 0.4 dB below it, so every ratio is marked DISAGREE and the bench prints no figure. At ff only N = 12 disagrees (1.16 against 0.91 MHz). ss meets every row (1.045 to 1.216 MHz, 1.37 dB, lock 15.4 us).

The fitted DAC settling at tt is now 6.5 ns (14.8 ns before), and the linear transfer takes its delay and settling from the fit. A bias of the same sign at every ratio points to the loop's delay or the DCO gain in the linear transfer, not to the sweep. Not yet found.

Run: the model bench of the clean-clone CI run (`signoff run signoff/zintap.toml`), fit and sweep in its model/tt folder.
