# Design review cases run on the model

The design review names several cases that only the model can run. Each is a mode of `build/model/zintap_model` on a fit from `make fit`. The figures below come from the model on the tt fit of the schematic blocks (`CORNER=tt RUN_TAG=fast FIT_TMAX=33p bash bench/model/fit.sh`, step limit 33 ps) with the DCO of steering DAC cells (fine step 1.53 MHz, tracking step 0.124 LSB, no overshoot), with the logic of the working tree as it then stood.

| Case | Command | Result at tt |
|---|---|---|
| R2, cold start with the target half a band off | `cold --fit build/fit/tt_fast.json --ratio 10 --target-code 11` (and 53, and N = 15) | every case locks, 11.0 to 16.5 us; from fine 11 the search takes the band below and locks at fine 40, from fine 53 the band above at fine 23 to 25 |
| R3, TDC codes over 5000 locked cycles | `histogram --fit build/fit/tt_fast.json --ratio 10` (and 15) | N = 10: counts 3, 4, 5 only (79, 4837, 84); N = 15: 25, 4952, 23; no loss of lock. The case asks for ff |
| R5, preset moved by ±0.25 fine LSB | `step --fit build/fit/tt_fast.json --preset-shift 0.25 --cycles 50` | no lock in 50 cycles either way; the window is -0.1 to +0.05 LSB (`model-preset-offset.md`) |
| R6, one TDC threshold moved by 1 ps | `agreement --fit build/fit/tt_fast.json --threshold I --threshold-shift-ps ±1` for I = 0 to 7 | worst 6.6% of the 50 ps step (threshold 3, -1 ps), against the 20% limit |
| R7 with L9, band search from eight phases and both PFD states, targets 0.4 to 2% either side of a band centre | `search --fit build/fit/tt_fast.json --ratio 10` (and 15) | all 320 searches take the band of the centre, with the target at most 10 LSB from fine 32 |
| S1, -40 to 125 C after lock | `ramp --fit build/fit/tt_fast.json`, 1 ms ramp through the fit's own temperature | every ratio holds lock; the code moves by up to 12.8 LSB (N = 15, 25.9 to 38.6). The case asks for ss and ff |

The phase error of R5 and R6 follows the loop bench's start: N = 15, start in tracking at the model's own code for 750 MHz, GAIN 1.0, lock count 16, feedback 50 ps late at the second edge after the release. R6's figure is the peak difference of the two runs' errors, each averaged over the 8 cycles ending at each cycle from cycle 7 to 29, as a share of the step.

For R7 the DCO starts at eight phases (0 to 7/8 of a cycle) and the PFD in up or dn. The restart clears the PFD (both of its inputs take the reference while the divider is held), so both PFD states give the same search. A search is counted as missed when the code that holds the target in the chosen band lies more than 16 LSB from fine 32, the plan's half band.

With the earlier DCO of switched DAC cells and the logic of 15:36, the same runs gave: R7 at N = 15 missed 52 of 160 (band 8 taken for targets above the centre of band 7, leaving the target below its fine range), R6 4.1%, and R2 at ss and ff 14.0 to 23.0 us with one lms_fail at ff.

R3 at ff and S1 at ss and ff, on the fits of the same DCO, are in `model-corner-lock.md`: R3 holds at ff, S1 holds at every ratio at ff and at five of six at ss (N = 14 rails). Still to run: R2, R5 and R6 at ss and ff.

## R5 and N3 with four tracking bits

On fresh fits of the schematic blocks with the DCO of four tracking bits and the TDC, the 50 ps step run (`step --fit F --gain G --preset-shift S --cycles 50`) gave the first locked cycle below. G is the loop bench's preset gain, 32·1.5/K with K from the fit's fine slope and mean TDC step, or GAIN 1.0 (32) as before.

| corner | gain | -0.25 | -0.1 | -0.05 | 0 | +0.05 | +0.1 | +0.25 LSB |
|---|---|---|---|---|---|---|---|---|
| tt | 10 | none | none | none | none | 36 | none | none |
| tt | 32 | none | none | 27 | 25 | 31 | none | none |
| ff | 6 | none | none | none | none | none | none | none |
| ff | 32 | none | 37 | 35 | 37 | 37 | 48 | none |

The TDC's thresholds now lie at -71.6 to -6.3 ps at tt and -53.3 to -0.6 ps at ff, so the loop settles with its feedback edge 30 to 40 ps early, and the step of 50 ps late overflows the TDC for several cycles. With the bench's gain the integrator then needs longer than 50 cycles. The TDC bench's own search gives the same thresholds within 2 ps (`build/run/tdc/tt_sch_layout`). These are the thresholds of the netlist that the benches build outside signoff. Under signoff the model bench's own search at ff gave -30.0 to +35.4 ps, so the TDC netlist that signoff supplies differs, and the table above holds for the former only.

Runs: `CORNER=tt RUN_TAG=t6 NOISE=0 bash bench/model/run.sh` and `CORNER=ff RUN_TAG=t5 NOISE=0 bash bench/model/run.sh` for the fits, then the step runs above.
