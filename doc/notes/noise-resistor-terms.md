# Noise estimate: resistor terms

`bench/noise/estimate.py` read only the `.noise` vectors named `onoise.*`, which ngspice gives to
transistors. Resistors come as `onoise_r.<instance>` with `_thermal` and `_1overf` parts, so the
kit resistors of the bias block (`xr1`, `xr2`) and any filter resistor were left out of the DCO's
phase noise. In the starve deck of the model bench's tt run (`starve_pull_down.raw`) the device
terms then added up to 96.9% of `onoise_spectrum` squared at 1 MHz, and the missing part was
exactly the sum of the four resistor vectors.

The script now takes every `onoise_r.*` vector except its two parts as one source, with its
`_1overf` part as the flicker share, and treats it like any other device upstream of the ring (a
shared source on the bias lines). It also checks, for both held states, that the device terms add
up to the total output noise within 1e-6, and fails otherwise, so that a source of a new kind can
no longer drop out unseen. On the same file the sum now matches the total within 2e-15.

Tests in `bench/noise/test_estimate.py` (class `Spectra`) cover the naming, the flicker part and
the treatment of a resistor as a shared source. Run: `python3 bench/noise/test_estimate.py`.
