# Model fit over its CPU budget

The model bench must cost about 6 to 8 minutes of CPU a corner, fit included, because CI has 300 CPU minutes for everything and a circuit fault on the model bench reruns it at every corner. The fit alone took 677 to 848 s at tt and 924 to 1318 s at ff with the machine loaded (`model-dco-code-settling.md`). In the CI run of 15:31 at tt it took 688 s, spent as below (wall clock of each deck, schematic blocks), and the noise estimate added 293 s.

| deck | points | wall time |
|---|---|---|
| DCO bands | all 16 bands at fine 0 and 63, 20 ns each | 4.9 min |
| DCO detail | 5 fine codes, tracking, base, two temperatures, 20 ns each | 1.4 min |
| DCO step | 30 ns before and 70 ns after an 8 LSB step | 0.7 min |
| TDC thresholds | the TDC bench's search, 66 queries of 11.2 ns | 3.3 min |
| arbiter offset | bisection, queries of 14.5 ns | 1.2 min |

## First attempt: one transient through the codes

All points of a deck were put in one transient, each code held for 6 ns to settle and read over the next 6 ns, in rising frequency. The steps did not settle in that time. These figures come from the schematic at tt (`build/run/fit/tt_model_new`):
- band 0 from fine 0 to 63 read 493.2 MHz over the first half of its window and 511.5 MHz over the second;
- the 8 LSB step from fine 40 to 48 at band 5 was still 2.1 MHz (16% of the step) short 6.7 ns after the change and 0.3 MHz short at 13 ns;
- the top tracking code, reached from fine 32, read 0.4 MHz below tracking code 0 at the same fine code, a tracking step of -0.027 LSB.

The DAC settles with a time constant near 4 ns and a longer tail, so a segment would need about 20 ns, as long as a point from its own operating point. The sweep was dropped.

## Fix

- Each point still starts from its operating point and is read from 10 to 20 ns. The frequency still creeps after the start (at tt from 744 MHz at 8 ns to 763 MHz at 30 ns at band 5), but points a fine LSB apart creep alike, so the tracking step from their differences stays sound.
- Bands 0, 5, 10 and 15 are measured, and the bands between come from a cubic in the band code. On the 16 bands measured (tt), the cubic through these four predicts the other twelve within 0.17% at fine 0 and 63, and through every third band within 0.14%. The residual is mostly the points' own start creep, which moves a band's reading by up to 0.5% between a 6 to 12 ns and a 10 to 20 ns window.
- The 8 LSB step follows the operating-code point in the same run, 30 ns after its start, and is read for 25 ns. The extreme and the decay lie within the first 15 ns.
- The drift points serve only the temperature ramp of the design review, so the model bench's fit leaves them out (FIT_DRIFT=0), and `make fit` keeps them.
- The TDC thresholds come from the fit's own bisection with the TDC bench's drivers and loads, to 0.5 ps rather than 0.1 ps, with ckr from a source 1.2 ns after the reference, so that a query ends at 2.6 ns. The same deck with ckr at 10.5 ns gives the same eight codes at feedback delays of 22.1, 23.1, 48.3 and 49.3 ps, each 0.5 ps from a found threshold.
- The arbiter search takes ckr 2 ns after the pair, and a query ends at 4.6 ns.

## Result

At tt, with the machine loaded (load average 9 to 10 on 8 cores), the fit took 402 s of CPU (`build/fit/tt_model_t4.json`):

| stage | before (CI run) | after |
|---|---|---|
| DCO bands | 32 points | 8 points, 100 s |
| DCO detail and step | 10 points and a 100 ns run | 6 points and a 55 ns run, 138 s |
| TDC thresholds | 66 queries of 11.2 ns | 53 queries of 2.6 ns, 135 s |
| arbiter offset | queries of 14.5 ns | queries of 4.6 ns, 26 s |
| whole fit | 688 s | 402 s |

The model's own runs take about 2 s.

With the DCO of four tracking bits, the whole model bench outside signoff (fit and model, no noise estimate) took the CPU below, with the machine at a load average of 14 to 15 on 8 cores. The tracking point at the next fine code (`model-fit-tracking-step.md`) and the shunts (`model-fit-ff-operating-point.md`) came in between, and the extra point adds about 20 s.

| corner | fit | run |
|---|---|---|
| tt | 426 s | `CORNER=tt RUN_TAG=t4 NOISE=0 bash bench/model/run.sh` |
| ss | 417 s | `CORNER=ss RUN_TAG=t4 NOISE=0 bash bench/model/run.sh` |
| ff | 547 s | `CORNER=ff RUN_TAG=t5 NOISE=0 bash bench/model/run.sh`, present scripts |
| tt | 346 s | `CORNER=tt RUN_TAG=t6 NOISE=0 bash bench/model/run.sh`, present scripts, load 9 to 12 |
| ff | 609 s | `signoff sim signoff/zintap.toml model --corner ff`, present scripts, load 6 to 10 |

The bench therefore sits at 6 to 9 minutes a corner, depending on the load, at the top of its budget. The noise estimate at tt adds about 290 s on top (`bench/noise/run.sh`).

The thresholds of this fit run from -17.2 to +70.7 ps (mean step 12.56 ps), against -37.3 to +48.1 ps (12.19 ps) in the CI run, which took the TDC bench's search on the netlist that signoff supplies. The same delays checked with ckr at 10.5 ns agree, so the early ckr is not the cause.

Runs: `CORNER=tt RUN_TAG=model_t4 FIT_DRIFT=0 bash bench/model/fit.sh` (copies of the scripts with times printed between stages), and the sweep version under RUN_TAG=model_new.
