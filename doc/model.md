# Zintap loop model

The loop model is a C++17 event-driven simulation of the whole PLL at one corner. The logic is the RTL itself, compiled by Verilator and clocked on ckr. The analog blocks are replaced by a few parameters fitted from transistor decks at the same corner (`make fit`). The model carries the logic's exact latency and sequencing, so it is used for what the transistor loop cannot reach in its 50 cycles: cold start, calibration, bandwidth, peaking and the random jitter estimate. Every figure it prints comes from the model, not from the schematic.

## Events

Time runs from the reference edges. Reference edge k comes at t_k = kT + m_k, where T = 20 ns and m_k is the applied phase modulation or step (zero in normal runs). ckr rises at t_k + T/2.

At each reference edge:
- the BB-PFD takes the reference edge (see below);
- the restart flop samples div_rst, and the divider is held or released;
- ckr falls.

At each ckr rising edge:
- a pending register write is placed on the bus;
- the logic is clocked;
- the retiming flops hand the TDC code q[7:0] and up, dn, lead to the logic, which therefore uses them at the next ckr edge;
- the DCO takes its new target frequency from band, fine and trk.

Feedback edges fall between these events. They are found from the DCO phase, so the model never steps through single DCO cycles, and a cold start costs about a millisecond of CPU.

## DCO

The target frequency of the codes in force is

f = F_b(fine + ρ·trk)

where F_b is the fitted law of band b, piecewise linear between the fitted fine codes, and ρ is the tracking step in fine LSB. The target moves at once when a code changes, and the change also adds an excess of κ times itself, which decays with the time constant τ. The excess x therefore jumps by κ·Δf_target at each code change, and between two code changes

f(t) = f_target + x_0·exp(-(t - t_0)/τ)

φ(t) = φ_0 + f_target·(t - t_0) + x_0·τ·(1 - exp(-(t - t_0)/τ))

with φ in DCO cycles. κ = -1 is a plain first-order lag. A DCO whose DAC cells switch their current off overshoots, which gives a positive κ (see `notes/model-dco-code-settling.md`). A DCO edge is the time at which φ reaches an integer, found by Newton's method. The DCO starts with a random phase (fixed seed) when dco_en rises.

## Divider

At release the divider counts from the reference edge, and its first output follows the N-th DCO edge after the release, so the first period is N. Every later output follows N more DCO edges. The feedback edge comes t_div after the DCO edge that ends the count. N = 8 + div_p is read at each count.

## TDC

Path i has a fitted threshold θ_i, the value of e = t_fb - t_ref at which q[i] rises. At a feedback edge at time t, q[i] = 1 when t lies in the high half-period of some reference edge delayed by θ_i (t_k + θ_i ≤ t < t_k + θ_i + T/2). The thermometer code therefore follows the fitted thresholds without any assumption of equal steps, and the count wraps beyond half a period as in the circuit.

## BB-PFD

The tri-state PFD is set by a reference edge (up) or a feedback edge (dn), and the second edge of the pair resets it. At the reset the arbiter gives lead = 1 when t_fb - t_ref exceeds the fitted offset θ_arb. While the divider is held, a mux in `spice/zintap_top.spice` gives both PFD inputs the reference, the releasing edge included, so each pair arrives at once and the PFD is idle at the release, with lead set by the sign of the arbiter offset. The retiming flops pass up, dn and lead to the logic at ckr.

## Parameters

| Parameter | Symbol | Source deck (`bench/model/fit.sh`) |
|---|---|---|
| band law | F_b | bands 0, 5, 10 and 15 at fine 0 and 63, with the bands between from a cubic in the band code, and the band nearest 750 MHz at fine 0, 16, 32, 48 and 63; other bands take that band's curvature as a share of their own span |
| tracking step | ρ | the band nearest 750 MHz at the operating code with tracking 0, at the top tracking code and at the next fine code, so that ρ is taken against the fine LSB where a carry happens |
| DAC settling | τ, κ | an 8 LSB fine step at that band after 30 ns on the operating code, read for 25 ns: τ from the decay after the extreme, κ so that the excess phase over the whole response is the measured one; the size of the step comes from the five fine codes |
| drift | - | the operating code at the temperature extremes other than the corner's, as a ratio to the same code at the corner's temperature (for the temperature ramp, `make fit` only) |
| divider delay | t_div | the same run, each feedback edge less the DCO edge before it, N = 15 |
| TDC thresholds | θ_0..θ_7 | the TDC bench's own search (`bench/tdc/search.py`, bench mode) to 0.5 ps |
| arbiter offset | θ_arb | bisection of the feedback delay at which the retimed lead changes, ckr 2 ns after the pair |

The band law's points each start from their own operating point with the ring kicked and are read from 10 to 20 ns, where the ring still creeps by 1 to 2%, so the law reads a little low. The tracking span, the local fine step, the DAC settling and the divider delay come instead from one timed transient at the operating code, read after the creep: the tracking code is stepped from 0 to 15, the settling is read for 40 ns with its time constant, amplitude and settled value fitted together, and the fit fails when the tracking ratio lies more than 3% from 1/16. A sweep through the codes in one transient reads the steps unsettled (`notes/model-fit-cpu.md`). The DCO is loaded by the divider and the output buffer into 0.5 pF, as in the loop. The decks carry shunts of 1 TΩ on every node (`rshunt`), without which the operating point fails to converge at ff at some codes. In the arbiter search ckr has a source of its own 2 ns after the edges, so that a query ends at 3.1 ns rather than after the 10 ns half period. The fit is written to `build/fit/<corner>.json` and is never committed. Under signoff the model bench makes its own fit in its run folder, without the drift points, in 600 to 900 s of CPU a corner with the machine loaded (`notes/model-fit-cpu.md`).

## Linear transfer

The bandwidth from the model is checked against the sampled-data loop at the reference rate. With the error e in TDC codes, the code in fine LSB and z^-1 one reference period,

C(z) = g·(Kp + Ki/(1 - z^-1))·E(z)

Φ(z) = -K·(a·z^-(n+1) + b·z^-(n+2))·C(z)/(1 - z^-1)

H(z) = A(z)/(1 + A(z)), A(z) = K·g·(Kp + Ki/(1 - z^-1))·(a·z^-(n+1) + b·z^-(n+2))/(1 - z^-1)

where K = T²·K_DCO/(N·Δ) is the phase moved in TDC codes by one fine LSB held for a cycle. For the check against the sweep, K_DCO and Δ are the DCO slope and TDC step that the loop saw during the sweep, since the thresholds are not evenly spaced and the local fine step differs from the band law's mean. The DAC's response is carried exactly: a code held for one period from the DAC change adds by the m-th feedback edge the phase q_m = S(m - D) - S(m - D - 1) periods, with S(x) = x + κ(τ/T)(1 - exp(-xT/τ)) the integral of the step response, and the sum of q_m·z^-m takes the place of the hold above. The DAC changes D = n + b reference periods after the feedback edge that the TDC sampled (a = 1 - b), and the code of a cycle therefore acts on two successive feedback intervals. D is measured on the logic in each run by forcing a TDC step and counting ckr edges to the DAC change. It is 2.5 periods with the present logic (half a period to the retiming edge, two cycles in the filter). Kp and Ki are read from the FILTER register after convergence, and g from the LMS accumulator itself, since GAIN holds only 5 of its fraction bits.

## Figures

| Figure | Run |
|---|---|
| bw_min_mhz, bw_max_mhz, peaking_db | cold start at N = 10 to 15, 200 cycles after lock, then a sinusoidal phase modulation of the reference 2.5 TDC steps deep at 20 frequencies from 50 kHz to 10 MHz (periods of 1000 down to 5 reference cycles), at least 400 cycles of settling and 3000 of measurement at each; H is the ratio of the feedback edges' deviation to the reference's at the modulation frequency |
| lock_us | cold start from reset release to the lock flag at each ratio; the worst is printed with its time in each sequencer state |
| rj_ps | estimate at tt, N = 15, integrated from 10 kHz to 25 MHz |
| survey_slowest_lock_us, survey_unlocked_starts | at every corner (SURVEY=0 leaves it out): cold starts at N = 10 to 15 from 1000 DCO phases (seeds 1 to 1000 of `zintap_model survey`) over the TDC threshold sets of the fit, the fit with its centre code narrowed to 4 ps about its middle, the TDC's 20 mismatch samples at that corner (the TDC bench's seeds 1 to 20 on the extracted TDC, each searched to 1 ps with the kit's mismatch on by `bench/model/tdc_samples.sh` and committed in `tests/cases/model/tdc_sample_thresholds.txt`; the run fails when the file's key for the corner differs from that of its own extracted TDC, corner header, standard cells, search and ngspice), the corner's mismatch sets in `tests/cases/model/mismatch_thresholds.txt`, and at ff the two sets of `tests/cases/model/narrow_centre_thresholds.txt`; the slowest lock, and the starts without lock in 100 µs. Each set's slowest lock and its starts over 20 µs are printed as comments |

The run fails when the model's bandwidth differs from the linear transfer's by more than 15%, or its peaking by more than 0.5 dB, at any ratio, or when the lock flag falls during a sweep. When a ratio does not lock within 100 µs the run leaves out bandwidth, peaking and lock time, and without a noise estimate it leaves out rj_ps, so those rows fail as not measured. At 2.5 steps the modulation leaves the error inside the TDC range near the peak, and the quantization still adds some peaking, which is why the tolerance is not tighter.

## Random jitter estimate

The estimate adds four sources at the output, in time error, each through its transfer:
- the free-running DCO's phase noise L(f) from the noise estimate (`bench/noise/run.sh`), as S_t = 2·10^(L/10)/(2π f_DCO)², through |1 - H|²;
- the TDC's own noise σ_TDC, white at the reference rate, 2σ²T, through |H|²;
- the TDC quantization, 2(Δ²/12)T, through |H|²;
- the tracking sigma-delta, whose dither error of one tracking LSB is integrated by the DCO over a cycle into a white time error of rms (T²/N)·K_DCO·ρ/√12, through |1 - H|².

H is the linear transfer with the converged g at N = 15. The time error at the feedback edge equals the output's, since the divider only counts edges. The model writes the phase noise of each source at 750 MHz to a table, and `bench/model/plot.sh` draws it (`doc/plots/phase_noise_tt.png`). With no noise file the model prints no rj_ps and the row fails.

## Commands

| Command | Result |
|---|---|
| `make fit CORNER=ss` | `build/fit/ss.json` |
| `make model CORNER=ss` | the signoff figures on that fit, without the survey, which takes the extracted TDC's samples (`SURVEY=1` asks for it) |
| `make tdc-samples` | `tests/cases/model/tdc_sample_thresholds.txt`, the mismatch samples' thresholds at tt, ss and ff with their keys, from the drawn TDC (`make tdc-layout`); about 90 CPU minutes of ngspice on this host, spread over the cores |
| `bash model/build.sh` | `build/model/zintap_model` and `build/model/model_tests` |
| `build/model/model_tests` | the model's own tests |
| `zintap_model cold --fit F [--ratio 10-15] [--scale X]` | cold start, time in each state |
| `zintap_model step --fit F [--late-ps 50] [--cycles 30] [--band B --fine-code FINE --gain G]` | phase step for the loop bench's comparison, from the bench's own preset when given |
| `zintap_model locked --fit F --vcd FILE [--ratio 15] [--cycles 200]` | the logic's signals over locked cycles, for the logic's power |
| `bash bench/loop/agreement.sh RUN_DIR` | `model_error_pct` of a loop bench run |

`--fit ideal` takes a built-in straight DCO law (400 MHz at band 0, 40 MHz a band, 1.5 MHz a fine LSB), an exact tracking step of the logic's width, 12 ps TDC steps and no DAC settling, so that runs which need only the logic's behaviour do without a fit.

The step mode starts as the transistor loop bench does: N = 15, start in tracking with BAND and FINE (with its fraction) for 750 MHz from the model's own band law, GAIN 1.0 (32) and a lock count of 16. At the first feedback edge after the release the reference is moved so that its next edge comes the step before the following feedback edge. Each line gives the cycle from that edge on, the error t_fb - t_ref in ps and the TDC count of that edge.

## Agreement with the transistor loop

`bench/loop/agreement.sh` compares a loop bench run with the model's step from the same preset. It reads the bench's per-cycle phase error (`loop.txt.cycles.csv`) and its preset (`preset.env`: BAND, FINE_CODE, GAIN, TDC_STEP_PS, FINE_STEP_HZ, RATIO, LATE), and builds a fit from what the bench measured rather than rerunning the block decks:
- a straight fine law at the preset band with the bench's own fine slope, through the DCO frequency that the bench timed at the held preset codes (`loop.meta`), or through the target when it was not timed;
- an exact tracking step, since the bench's preset is placed by its own timing of the tracking DAC;
- the TDC thresholds of the bench's search when its run folder holds them (`thresholds.txt`), else eight equal steps of TDC_STEP_PS;
- no DAC settling, a divider delay of 250 ps and no arbiter offset, or these and the thresholds from a full fit of the same corner when `FIT_JSON` names one.

The model then runs `step` with the bench's BAND, FINE_CODE and GAIN (review N3), 30 cycles from the step. Each error is averaged over the 8 cycles ending at each cycle from 7 to 29, and `model_error_pct` is the peak difference of the two averages as a share of the step. Both series and their averages go to `agreement.txt` in the run folder. A missing or unparsed input, a ratio other than 15, fewer than 30 cycles or a failed model run fails the script.
