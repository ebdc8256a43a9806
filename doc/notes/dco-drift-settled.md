# DCO: drift at fixed codes once the ring has settled

The row `dco_drift` holds the DCO within ±3% at fixed codes from -40 to 125 °C (architecture,
section Temperature). The DCO bench reads each drift point from the ring's tenth edge, about 14
to 19 ns after it starts, to about 44 ns, and its reference at the corner's own temperature from
the tenth edge to 47.6 ns. Each point starts from its own operating point with the ring kicked,
so the ring has not settled in that window. Read once it has settled, the drift at tt, 125 °C
is outside ±3%.

## Run

A copy of the sign-off DCO deck (`dco.cir` of the clean-clone CI run of commit 72ccd9f, whose DCO
and bench are those of 4cd790a), with its lock and drift points run to 170 ns and nothing else
changed: the same codes (band 6, fine 23 at tt; band 9, fine 22 at ss; band 3, fine 40 at ff),
time steps and run order, schematic. The early figures are the bench's own `drift_pct` points,
and the copy gives them to the last digit. Settled figures are the mean frequency over the
edges from 100 to 160 ns; the 60 to 100 ns window gives them within 0.03%.

| Corner | Point | Early (bench window) | Settled, 100 to 160 ns |
|---|---|---|---|
| tt | -40 °C | -2.28% | -2.35% |
| tt | 125 °C | -2.78% | **-3.12%** |
| ss | -40 °C | -1.53% | -1.37% |
| ss | 27 °C | +2.03% | +2.18% |
| ff | 27 °C | +1.66% | +1.91% |
| ff | 125 °C | -2.20% | -2.17% |

At tt the reference speeds up by 0.14% from the early to the settled window (774.02 to
775.08 MHz) and the 125 °C point slows by 0.21% (752.51 to 750.92 MHz), so the settled drift
is 0.34 points beyond the bench's. A second copy with every point at the drift step (20 ps)
gives -3.13% at tt, 125 °C.

## Cause

From 27 to 125 °C at tt the bias current falls by more than the ring's frequency per µA rises
(note on the drift at ss), so at fixed codes the frequency falls by 3.1%. The bench's early
window hides a third of a point of it, because the ring's frequency still moves there, and in
opposite directions at 27 and 125 °C.

## State

Not repaired. The bench's row still reads the early window and is met. The settled figure is
listed in `signoff/pending` (dco_drift_settled) until the bench reads settled points and the
bias holds them.
