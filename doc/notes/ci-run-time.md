# CI run time

CI must finish within 75 minutes and 240 CPU minutes, and aims at 60 and 200, so that a machine with two cores would still run it within its 120 minutes. Both figures come from a clean clone with an empty HOME (`bash .ci/run`). The CPU figure is the sum of the benches' own `cpu_s`.

| run | wall time | bench CPU (min) | loop | flow | TDC (63 runs) | model | DCO | rest |
|---|---|---|---|---|---|---|---|---|
| commit 3c1dde7 | 4392 s | 440 | 180 | 89 | 52 | 45 | 37 | 37 |
| commit 87cfe5a | 3722 s | 327 | 157 | 36 | 40 | 37 | 32 | 25 |
| commit 78a0d28, the same benches | 3191 s | 273 | 132 | 35 | 27 | 37 | 23 | 19 |
| commit da97f62, 60 TDC searches in the model bench | 3830 s | 376 | 130 | 19 | 29 | 130 | 56 | 12 |
| commit 93cce54, the searches committed | 2995 s | 278 | 126 | 22 | 30 | 33 | 54 | 13 |

## First attempt (3c1dde7)

- The loop deck holds the preset codes from t = 0 and reaches the step about 195 ns in (495 ns before).
- tdc.toml runs on two lanes.
- The TDC and DCO benches and the output buffer bench were cut.

The models run took one lane fewer than the machine has cores, and the host ran at a load of about 10. The loop runs ended 53 to 68 minutes in.

## Second attempt (87cfe5a)

- The models run takes two lanes fewer than the machine has cores, and the loop bench runs one process at a time. The host's load stayed near 6.
- The preset search simulates 214 ns of DCO with one try (580 ns before). See the note on the loop preset.
- The flow routes from padded cells, with less met1 and met2 capacity in the global route and one pin access. See the note on the flow's run time.
- The TDC, model, DCO, output buffer and divider benches were cut. See their CPU notes.

The loop runs ended 47 to 59 minutes in. The next run, of the same benches on a quieter host, ended them 40 to 50 minutes in and used 273 CPU minutes, so the host alone moves the total by about a sixth.

## What remains

The three loop runs alone take 132 to 157 CPU minutes. Each simulates 1196 ns of the transistor loop on the extracted TDC, at about 2.2 s of CPU a nanosecond on this host. That is 50 reference cycles after the step, as the specification sets, and 195 ns before it.

The rest of CI takes about 140 to 170 minutes. The cap of 240 would leave the loop 23 to 33 minutes a corner, against the 40 to 58 it takes.

The specification's alternative for a loop over 30 minutes a corner would take most of the loop's cost out of CI. It is a settling run with behavioural oscillator and dividers, plus ten reference cycles on transistors, started in lock. It has not been built.

## Survey searches and a slower host (da97f62, 93cce54)

The model bench's cold-start survey searched the TDC's 60 mismatch samples in CI at da97f62; they
are now searched once by `make tdc-samples` and committed with a key (see the note on the cold-start
phase survey). In both runs the loop and DCO benches took two to three times the CPU of the run of
commit 4cd790a (loop 1058, 926 and 1303 s at tt, ss and ff, now 2474, 2222 and 2834) with the same
decks and the same figures, and the loop at tt with the logic of commit b34eb26 took 2353 s on this
host, so the host is slower than it was, and CI is over the 200 CPU minutes aimed at.
