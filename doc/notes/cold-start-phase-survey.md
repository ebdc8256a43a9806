# Cold start past 20 µs for some DCO phases at every corner

The model bench made one cold start a ratio at tt and ss, from one DCO phase, and surveyed 20 phases
at ff alone. Over 1000 DCO phases at each corner, on the TDC bench's mismatch samples, some starts
locked after 20 µs at tt, ss and ff, and at ff some did not lock within 100 µs.

The survey now runs at every corner (`bench/model/run.sh`, rows `cold_lock_survey` and
`cold_lock_survey_unlocked`): ratios 10 to 15, 1000 DCO phases (seeds 1 to 1000 of
`zintap_model survey`), and the TDC sets of the fit, the fit with a 4 ps centre code, the TDC
bench's 20 mismatch samples and the corner's sets in `tests/cases/model`. Before the repair, with
the logic unchanged (`signoff sim signoff/zintap.toml model --corner ss` and `--corner ff`; the tt
run passed its 45-minute limit while three corners and other runs shared the host, so its survey
was run as `zintap_model survey` on that run's fit and sets; extracted TDC, other blocks schematic,
model):

| Corner | Starts | Slowest lock | Over 20 µs | Without lock in 100 µs |
|---|---|---|---|---|
| tt | 144000 | 24.50 µs (tdc_sample_7, N = 13, phase 465) | 223 | 0 |
| ss | 138000 | 21.50 µs (tdc_sample_7, N = 15, phase 324) | 73 | 0 |
| ff | 150000 | 23.70 µs (tdc_sample_18, N = 10, phase 264) | 110 | 35 |

## Cause

Reset, wait, band search and the lock count take 5.28 µs, which leaves 14.7 µs for acquisition and
calibration. Both ran long for some phases.

- **Acquisition, first halving.** The first swing starts at fine 32 with up to half a band of
  frequency error. When the phase slipped a whole period during that swing and came back into range
  near the turn, the halving took the reversal for the end of a symmetric swing and sent the
  integral halfway back to c0, up to 7 fine LSB off. Later swings then spanned whole periods. At ss,
  N = 15 this ran acquisition into its 511-cycle limit.
- **Acquisition, PFD memory.** After a slip up and dn point the long way round. A phase just seen
  in range and then past its end was driven a whole period back.
- **Calibration.** A step too big for the first g left the TDC range, the high gear was taken, and
  its fixed slew and halvings rang for hundreds of cycles, each wait of the LMS timing out. Where
  the loop did settle, the phase crept back to the centre code on the loop's slow pole (about 50
  cycles at Ki/Kp = 2^-6), and a step held for 6 cycles drifted it off again. At the smallest step
  a g left 20 to 30% off by a noisy decision was climbed back a sixteenth at a time.

## Fix

- The filter takes the sign of an overflow from the TDC count after a sample in range, until the
  count goes from one end to the other.
- In the first swing of a cold acquisition the halving takes the slip point unless the swing is
  symmetric within a fine LSB and |mark - slip| times the cycles since the inward crossing reaches
  175 fine LSB cycles. A turn needs at least 250 at 80 ps a fine LSB a cycle. The test is
  registered a cycle ahead of the halving.
- During calibration the high gear is not taken, and the low gear's integral gain is four times its
  tracking value.
- The LMS step is g·137/256 fine LSB for 4 cycles (3 TDC codes at the target, as before) rather
  than g·91/256 for 6.
- At the smallest step a decision in the direction of the two before it moves g by 1/8.
- The model sets its Verilator contexts to one thread. Each context had started a pool of idle
  threads, one a core, and a survey of 6000 starts took 15 s rather than 6 s.
- The TDC searches of the mismatch samples are made once, outside CI: `bench/model/tdc_samples.sh`
  (`make tdc-samples`) searches the TDC bench's seeds 1 to 20 at tt, ss and ff to 1 ps on the
  extracted TDC and writes `tests/cases/model/tdc_sample_thresholds.txt`, with a key for each
  corner over the extraction, the corner's header, the standard cells, the search and ngspice's
  version. The model bench takes the samples from that file, and fails when its own run gives
  another key. See "CI time" below.

The band search, the sign-sign LMS with its failure flag and the PI filter with its gain multiplier
are otherwise unchanged. The logic bench passes all 146 checks, its 17 listed survey starts
included, and the loss-of-lock relocks take the same cycles as before.

## Attempts

Each attempt was run through the loop model on the fits and TDC sets of the sign-off runs above
(a driver of the model library that prints the time in each state; it is not kept), at 400 DCO
phases unless stated, and through the logic bench. Figures are the slowest lock at tt, ss and ff.

| Change | tt | ss | ff | Other |
|---|---|---|---|---|
| none | 24.50 | 21.50 | 23.70 | 1000 phases, table above |
| no high gear and Ki ×4 in calibration, last k = 3, first-swing symmetry test, near-range sign, an update may start beside the centre code, a timed-out wait with an overflow lowers g | | 18.10 | 21.46 | 1000 phases |
| same, plus a slip when the inward crossing came fewer than 12 cycles before the reversal | 18.82 | 17.82 | 19.04 | |
| the 12 cycles replaced by the travel test | 17.34 | 17.82 | 19.04 | |
| same, first g at the estimate rather than 9/8 of it | 17.76 | 18.52 | 17.48 | not kept |
| travel test, the larger step at the last k | 17.62 | 17.82 | 17.98 | 1000 phases; logic bench: g 0.76 and g·K 1.12 at TDC 21 ps, DCO ×0.7, N = 10 |
| same, updates only from the centre code | | | | logic bench: g 1.23 and 1.26 of ideal at TDC 7 ps |
| last k = 4 with the larger step | 19.02 | 19.42 | 19.66 | |
| same, step of 4 cycles | 17.00 | 17.46 | 18.02 | logic bench passes; 1000 phases: 17.00, 17.48, 18.58 |
| same, first-swing test registered, LMS steps from registers (kept) | 17.00 | 16.80 | 19.08 | 1000 phases |

With the last k at 3 the converged g spread over DCO phases by 5 to 10% (one sigma, over 300 phases of
the fit's TDC), against 3 to 7% at k = 4, and the model's linear check failed at ff, N = 12
(bandwidth 1.20 MHz against 0.98 MHz linear at g·K 1.22). The kept logic spreads g by 3 to 7%.

Leaving out one part of the kept logic at a time (400 phases, tt, ss, ff): without the
calibration's gear block 11 starts at ff did not lock; without its Ki ×4 the calibration took 35 to
45 cycles more on average; without the first-swing test 19.80, 20.36 and 20.28 µs; without the
travel test 19.80 µs at tt and 20.28 µs at ff; without the near-range sign 19.74, 19.14 and
19.76 µs; without the larger last step 20.46 µs at ff. The timed-out wait that lowered g and the
start beside the centre code changed nothing and were dropped.

## After the repair

The last row of the attempts above is the kept logic. In the clean-clone CI run of commit 93cce54
(signoff bench `model`, extracted TDC, other blocks schematic, model):

| Corner | Starts | Slowest lock | Over 20 µs | Without lock in 100 µs |
|---|---|---|---|---|
| tt | 144000 | 17.00 µs (fit_narrow_centre, N = 14) | 0 | 0 |
| ss | 138000 | 17.28 µs (tdc_sample_20, N = 13) | 0 | 0 |
| ff | 150000 | 19.08 µs (narrow_centre_b, N = 10) | 0 | 0 |

The same run gives bandwidth 1.05 to 1.34 MHz over the ratios and corners, peaking at most 1.35 dB,
one cold start a ratio within 13.72 µs, and g·K from 1.24 to 1.51. The transistor loop locks at
cycles 25, 21 and 31 at tt, ss and ff, as before the repair.

## CI time

With the 20 sample searches in the model bench at every corner, the clean-clone CI run of commit
da97f62 on this host (`bash .ci/run`, empty HOME) took 3830 s of wall time and 383 CPU minutes,
against the 60 and 200 aimed at, and the project's CI failed on that commit after 5496 s. The
searches took about 5860 CPU seconds of ngspice. The loop took 2529, 2244 and 3006 CPU seconds at
tt, ss and ff, against 1058, 926 and 1303 in the clean-clone CI run of commit 4cd790a, but about as
long again in the run without the searches below, so that slowdown is not the searches'.

A sample's thresholds depend only on the extracted TDC, the corner, the standard cells, the search
and ngspice, and the cold-start repair changes none of them. `make tdc-samples` now searches the 60
samples once, on all cores (about 5430 CPU seconds of ngspice on this host), and the key of each
corner binds the committed file to those inputs. Its thresholds equal those of the model bench's
own searches in the CI run of commit da97f62 at every corner and seed, to the printed digit. The
model bench at ff then took 418 CPU seconds (`signoff sim signoff/zintap.toml model --corner ff`,
beside other runs), with the same slowest lock, 19.08 µs.

In the clean-clone CI run of commit 93cce54 the model bench took 802, 494 and 676 CPU seconds at
tt, ss and ff, and CI took 2995 s of wall time and 285 CPU minutes. The loop and DCO benches took
two to three times their CPU of the run of commit 4cd790a with the same decks and figures, which
keeps CI over the 200 CPU minutes aimed at on this host (ci_budget in `signoff/pending`).
