Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it and reported the faults they could show. A second reading of the plan added
three cases (S1 to S3). Each row below gives the failing case, its severity, the fix, and the test
or run that covers it today. "Not yet built" means the covering test does not exist yet, and the
row is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The 50-cycle transistor run cannot raise the lock flag. The reset lock count is 64, the
       50 ps start overflows the TDC, and a preset leaves the LMS unconverged.
     - high
     - The loop bench presets the sequencer in tracking, with the LMS frozen at the preset gain and
       marked converged, and writes a lock count of 16.
     - ``make loop`` (signoff bench ``loop``) prints ``lock_cycle``. The stand-in loop raises the
       flag at cycle 26. The transistor loop does not lock yet (listed in ``signoff/pending``). The
       logic bench starts a case from the same preset.
   * - R2
     - Acquisition at tracking gains slews 0.0075 to 0.0125 fine LSB a cycle out of TDC range, so
       half a band takes 34 to 67 us.
     - high
     - Acquisition gear (Kp x4, Ki x16) while the TDC overflows, stepped down in two steps after 8
       cycles in range. The integral is kept in code units, so a gear change does not move the code.
     - ``zintap_pi_filter``. Model (``zintap_model cold --target-code``): cold start with the target
       half a band off at N = 10 and 15, every case locked in 11.0 to 16.5 us at tt.
   * - R3
     - One fine LSB held for a cycle moves the feedback edge by 20 to 54 ps, wider than the lock
       window, so a sigma-delta on the fine LSB restarts the lock count.
     - high
     - A 3-bit tracking DAC of 1/8 fine-LSB cells. The sigma-delta dithers the tracking LSB.
     - ``make dco`` prints ``trk_ratio`` and the tracking step as an edge shift at each corner. Model
       (``zintap_model histogram``): at ff over 5000 locked cycles the codes stay at 3 to 5 with no
       loss of lock.
   * - R4
     - Ki/Kp = 2^-5 gives 1.9 to 2.4 dB of peaking with two or three cycles of latency.
     - high
     - Ki/Kp = 2^-6 (FILTER reset value: kp_shift 4, ki_shift 10).
     - The logic bench prints ``latency_cycles`` (1). Model bench in CI: peaking 1.09, 1.36 and
       1.27 dB at tt, ss and ff over N = 10 to 15.
   * - R5
     - A preset half a fine LSB off drifts the edge 13 ps a cycle and leaves the run outside the
       TDC range.
     - high
     - The preset carries 8 fractional bits, taken from the loop bench's own DCO measurement at the
       preset band with the loop's loads and time step, over 150 periods at the two codes around
       750 MHz.
     - ``make loop`` prints ``preset_fine`` and ``preset_error_pct``. Model with the preset moved
       by +/-0.25 LSB: no lock in 50 cycles; the window is about -0.1 to +0.05 LSB (listed).
   * - R6
     - A 20% agreement on a 50 ps step is less than one TDC code, and one sigma-delta carry a cycle
       apart is 40 to 50% of the step.
     - high
     - Phase errors are compared after an 8-cycle moving average, each loop from its own locked
       code.
     - Model (``zintap_model agreement``) with one TDC threshold moved by 1 ps: worst 6.6% of the
       step at tt. The loop bench's comparison with the transistors is not yet built (listed).
   * - R7
     - Up and dn sampled 10 ns after the reference edge see only errors above half a period, so the
       band search can read the starting phase and choose a band 1.4 steps off.
     - medium
     - Each search step restarts the divider and the PFD on a reference edge, counts feedback edges
       over 32 cycles and takes the arbiter's sign at the last edge. The divider has a restart
       input, retimed to the reference in the top level.
     - ``zintap_band_search`` and ``zintap_top``. Model (``zintap_model search``): targets 0.4 to 2%
       either side of a band centre from eight phases and both PFD states, 0 of 320 missed at tt.
       The logic bench's 80 targets, 0 missed.
   * - R8
     - A plain beta-multiplier current rises by about 1.9 from -40 to 125 C, so a die that warms
       after lock rails the fine code.
     - high
     - The band never moves in tracking, the bias mixes in a complementary term, and a fine code at
       a rail sets a status bit.
     - ``make dco``: row dco_drift, at fixed codes from -40 to 125 C at each corner. The ring speeds
       up by about 0.1% a kelvin at a fixed current, so the bias current falls with temperature.
       With the steering cells and the resized ring (L15) the schematic gives -2.44, -2.03 and
       +2.10% at tt, ss and ff. The row reads the ring from its tenth edge to about 44 ns, before
       it has settled; read from 100 to 160 ns, the DCO as built drifts -3.12% at tt, 125 C
       (``doc/notes/dco-drift-settled.md``, listed in ``signoff/pending``).
   * - S1
     - Drift after lock can exceed the fine range left, because lock may land up to half a band off
       centre. The band never moves, so the clock leaves its frequency.
     - high
     - Loss of lock with the fine code at a rail restarts from the band search. The bias now falls
       with temperature against the ring's own drift (see R8). The fine span is 2.1 band steps (L14).
     - ``make dco`` (see R8). Model (``zintap_model ramp``): a ramp from -40 to 125 C after lock
       holds every ratio at ff and five of six at ss, where N = 14 reaches the fine rail (listed).
   * - S2
     - An arbiter offset beyond the TDC range makes the loop settle outside it, because the sign on
       overflow came from a separate flop.
     - high
     - On overflow the sign comes from the TDC count (0 or 8), and up or dn override it for errors
       beyond half a reference period.
     - ``zintap_pi_filter``. The logic bench starts a case from 50 ps early. The transistor loop
       from 50 ps early (``make loop-early`` at tt, schematic, on the deck that holds the preset
       codes from t = 0) does not lock: its swing grows to +213 ps by cycle 50, a listed miss
       (``review_s2``, note on the loop from 50 ps early).
   * - S3
     - A ratio change while locked leaves the DCO in the old band, 250 MHz away.
     - medium
     - An accepted ratio change, or loss of lock with the fine code at a rail, restarts from the
       band search and repeats the LMS.
     - The logic bench runs 10 to 15 to 10.

Review of the first loop
------------------------

The first landing was reviewed by reading its netlists, benches, logic and notes, and by
measuring the blocks and the loop at tt, ss, ff and the crossings. Each row gives the failing
case, its severity, the fix, and the test or run that covers it now. Figures are from the
schematic unless a row says the model. The model bench's figures come from the CI run, on its own
fit at each corner. The other model figures (review cases) come from fits of the steering-DAC DCO
made before its ring was resized for drift (L15).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At tt, band 7, a fine code toggled between 31 and 32 every 20 ns ran 13.6 fine LSB fast
       against the mean of the held codes. Switched-off DAC cells dumped their drain charge into
       the starve node when they turned on.
     - high
     - Every band, fine and tracking cell steers its current between the starve node and a dump
       node held by a copy of the starve diode, through PMOS switches in saturation driven from
       paths of equal delay.
     - ``make dco``: rows dco_toggle_fine and dco_toggle_trk (at most 0.1 fine LSB). 0.026,
       0.016 and 0.003 LSB for the fine toggle and 0.006, 0.002 and 0.002 for the tracking
       toggle at tt, ss and ff.
   * - L2
     - The tracking LSB was 0.108 to 0.116 of a fine LSB, not 0.125.
     - medium
     - Tracking cells are fine units fed from a reference scaled by eight.
     - ``make dco``: row dco_trk_ratio (0.1125 to 0.1375). 0.1262, 0.1300 and 0.1318 at tt, ss
       and ff.
   * - L3
     - In the first loop the DCO ran 3.5% slow at ss and 0.8% slow at ff against its preset.
     - high
     - The two decks agree within 0.012% at held codes, and the code-activity effect of L1
       accounts for up to 0.33%. The 3.5% was not reproduced. The loop bench now times the DCO at
       the held preset codes, with the divider, output buffer and sigma-delta running, before the
       loop closes.
     - ``make loop``: row loop_preset (at most 0.05%) at every corner. Met on the stand-in loop
       (0.0009%); the transistor figure comes from the CI run (listed in ``signoff/pending`` until
       met).
   * - L4
     - A loop that did not lock printed no figure, and zmeas measured a stopped clock.
     - high
     - The loop bench prints loop.locked = 0 with its figures when the output stops. zmeas needs
       edges within 1.5 periods of both window ends, no gap over 1.5 periods and the edge count
       the window implies.
     - ``make test``: five ctest cases with a stopped clock, two of them command lines that must
       exit non-zero.
   * - L5
     - The LMS aimed at g·K = 2.11, which puts the closed-loop bandwidth past 1.8 MHz with the
       LMS's own spread.
     - high
     - The LMS aims at g·K = 1.41 since the filter took its second stage (1.5 before).
     - Model bench in CI: 1.01 to 1.26 MHz at tt and 1.03 to 1.13 MHz at ss over N = 10 to 15.
       At ff the model bench fails its check against the linear transfer at N = 14 (N1, listed).
   * - L6
     - Cold start took 20.8 to 26.6 us on the logic bench's plant.
     - high
     - Four band-search steps of 36 cycles at fine 16, the first g from the search's counts, a
       shorter calibration, and a fixed integrator slew of 1/4 fine LSB a cycle while the TDC
       overflows.
     - ``make logic``: 54 spread cases, 10.1 to 18.2 us, each failing over 20 us. Model bench in CI: 14.5 us
       at tt, 16.7 us at ss and 17.7 us at ff (worst ratio). A wider survey on the bench plant has two starts
       over 20 us (listed).
   * - L7
     - The case that cannot calibrate never ran the LMS.
     - medium
     - Two cases that need g below 1/16 and above 7.97, from a loop that settles at the start.
     - ``make logic``: g at its rail when the flag rises, then tracking at that g.
   * - L8
     - ``make logic`` passed when the bench counted a miss.
     - medium
     - The bench's script exits 1 on any miss outside sign-off.
     - ``make test``. A copy that accepts ratio 9 gave failures = 1 and exit 1.
   * - L9
     - The divider's first output after restart came 8 input edges after release for every N, and
       the PFD kept its state through the restart.
     - high
     - The restart holds the cells in the state that follows the output pulse. Two matched muxes
       in the top level feed the reference to both PFD inputs while the divider is held.
     - Divider bench: rows divider_first_edge_n10 and divider_first_edge_n15 at every corner, and
       N = 10 to 15 at the crossings. ``bench/bbpfd/restart.sh`` (run once at tt): lead follows
       the error's sign from the first cycle. Model: band search from eight starting phases, 0 of
       320 missed at tt.
   * - L10
     - The retiming flops change q 105 to 205 ps after ckr, and the logic samples on the same
       edge.
     - medium
     - Input delays from the blocks' measured clock-to-output against a propagated ckr in the
       flow's constraints.
     - ``bench/flow/clock_to_q.sh`` (schematic) gives TDC q 0.119 to 0.284 ns and BB-PFD
       0.167 to 0.376 ns after ckr from ff to ss, and the flow's constraints use the least at ff
       and the greatest at ss against a propagated ckr. Flow run by hand: hold slack on these
       inputs +0.233 ns after the flow's padding, with a tree latency of 0.45 ns at ff.
   * - L11
     - The output buffer's enable was a NAND on the DCO clock, so the fabric clock got runt
       pulses.
     - medium
     - Two flops clocked on the input's falling edge, then a latch of its own, transparent while
       the input is low. The kit latch took 360 ps at ss and -40 C and cut a pulse to 44.4%.
     - Output buffer bench: row outbuf_min_pulse (at least 45%). 49.70, 49.86 and 49.80% at tt,
       ss and ff, and at least 49.72% at the crossings.
   * - L12
     - Status flags set again at once after a clear, and a failed calibration retried without
       end.
     - medium
     - Flags set on events and clear on a write of 1. After a failed calibration the loop tracks
       at the last g with the flag set, and calibrates again only on a new start.
     - ``make logic``: clear, stay clear while the condition holds, retry after a new start.
   * - L13
     - The loop bench spent 18 minutes on its preset and 59 on the closed loop at tt.
     - high
     - The preset comes from one DCO transient, and one step of 26.7 ps (50 points a cycle) serves
       the preset and the loop. The bench prints cpu_s.
     - ``make loop``. The preset still takes about 14 CPU minutes and the deck over 55 at tt on a
       loaded machine (listed), and the 200-point rerun that decides the step needs a locked run.
   * - L14
     - The fine code could sit 7 LSB from its rail after the band search, so drift after lock
       railed it.
     - high
     - A fine span of 2.1 band steps, and a fourth tracking bit, since at ff near 500 MHz one
       tracking step of 1/8 moved the edge 12.0 ps against a 9.88 ps TDC step.
     - ``make dco``: row dco_fine_span (at least 2) at every corner. Model: temperature ramp after
       lock holds every ratio at ff and five of six at ss (listed). With four tracking bits one
       step moves the edge 5.73 ps at ff near 500 MHz (DCO bench, schematic).
   * - L15
     - At fixed codes the DCO drifted -20.2% from -40 to 125 C at ss.
     - high
     - Steering cells, a smaller ring (PMOS 8 um, NMOS 4 um) on a larger reference diode, and the
       bias's rising share set again.
     - ``make dco``: row dco_drift (within 3%), -2.44, -2.03 and +2.10% at tt, ss and ff.
   * - L16
     - The high gear's kick of about 2 fine LSB a cycle held a limit cycle of about 250 ps.
     - high
     - While the TDC overflows the proportional step is a fixed 1/8 fine LSB, the integral slews
       1/4 LSB a cycle and halves at each reversal, and the gear steps down on alternating signs.
     - ``make logic``: relock after a 400 ps step with a DCO jump of up to 13 fine LSB, 118 to 278
       cycles. The transistor loop from a forced loss of lock is not yet run.

Review of the repairs
---------------------

The repairs above were reviewed by a reviewer who had no part in them, by reading the netlists,
logic and benches and by running the logic bench and the loop model (no circuit simulation). The
model runs used fits made before the DCO's last change, with the tracking step of the committed
DCO put in by hand. The test column says which are now built and by which run; what is still
open is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - The tracking step is 0.1262, 0.1300 and 0.1318 of a fine LSB at tt, ss and ff, so a carry
       from tracking code 7 into the next fine code moves only 0.59 to 0.92 of a tracking step.
       The model's loop sits on such a carry at N = 14 and runs 18% (ss) and 30% (ff) away from
       the linear transfer, which fails the model bench there. The check passes within about
       1.5% of 1/8, where the row dco_trk_ratio accepts 10%. The tracking reference's source
       sits near 1.2 V below vdd while the cells' sources sit 0.3 to 0.5 V below it.
     - high
     - Make the carry exact: one fine unit split into eight equal slices for the tracking bits, or
       the tracking reference's drains held at the cells' voltage by a replica switch.
     - Built: the tracking DAC is one fine unit split into 16 equal slices (four bits, 1/16 fine
       LSB), and every fine unit has one switch finger, so all unit drains sit at one voltage.
       DCO bench (signoff, schematic): trk_ratio 0.0624, 0.0625 and 0.0626 at tt, ss and ff
       against 1/16 within 1.5%. The model bench's linear check is rerun in CI.
   * - N2
     - After a divider release the lock detector counts the first sample, whose phase comes from
       the release (-0.8 to +0.55 ns at 750 MHz) and overflows. At ff with the bench's preset
       gain, four of eight DCO phases then reach 8 overflows in 16 cycles after the 50 ps step,
       so loss of lock fires and the flag never rises in 50 cycles (model).
     - high
     - The lock detector ignores the first three samples after a release, with the filter's
       blanking kept at two. On a copy of the logic all eight phases lock by cycle 32 and the
       logic bench passes.
     - Built, with a longer wait in tracking before the first lock (the high gear after 12
       overflows in a row and a loss at 12 of 16), since 7 to 8 overflowing samples pull a 50 ps
       step in. Logic bench cases release_early_* at tt, ss and ff lock in 26 to 37 cycles.
   * - N3
     - The loop bench interpolates the preset's fraction as if a tracking step were exactly 1/8,
       so the preset is fast by up to 0.047 fine LSB at ff. The model at ff with the bench's gain
       locks in 50 cycles only within about -0.01 to +0.03 LSB, and the row loop_preset (0.05%,
       about 0.2 LSB) cannot see the error.
     - high
     - Time the tracking DAC in the preset run and interpolate within one tracking step; hold
       loop_preset nearer 0.0025%; give the model's step mode the bench's gain.
     - Built in the loop bench: the preset run times the tracking DAC at the low fine code and
       places the target within one tracking step. ``CORNER=tt RUN_TAG=x2 bash bench/loop/run.sh``
       gave a held-code offset of -0.0051%. The model's step over a preset shift is not yet run.
   * - N4
     - bias_en, dco_en and out_en fall on the same ckr edge, and the DCO's output stage forces its
       output low at once, so a high pulse in progress is cut short at clk_out. The enable's
       flops are then never clocked, and at the next enable one or two DCO cycles pass to clk_out
       while out_en is low.
     - medium
     - Keep the DCO and bias on for two ckr cycles after out_en falls, and clear the enable's
       flops from the DCO's enable.
     - Built in two parts. The logic drops out_en two ckr cycles before bias_en and dco_en
       (logic bench enable_order.*). The output buffer has no DCO enable among its ports, so it
       clears its enable flops when its input has stayed low for 3 to 8 ns; its bench stops and
       restarts a second copy's input at four phases with en low and counts 0 restart pulses at
       tt, ss, ff and both crossings (8 before). The top-level deck at eight DCO phases is not
       yet run.
   * - N5
     - The loop bench moves the reference at the first feedback edge after release. With the new
       divider that edge can come while the reference is still high, so the reference's high
       time shrinks to about 3.3 ns and ckr gets an early edge (seen in the stand-in loop at tt).
     - medium
     - Alter the reference only after its source has fallen.
     - Built: the bench moves the reference pulse at the end of the first source fall after the
       feedback edge, and prints ref_high_min_ns and ckr_period_min_ns. ``CORNER=tt RUN_TAG=x2``
       gave 10.014 ns and 19.999 ns.
   * - N6
     - The converged g·K spreads from 1.15 to 1.93 at ff and 1.26 to 1.63 at ss over seeds and
       ratios (model), against the plan's 15%. No limit is missed, but the bandwidth reaches
       1.60 MHz.
     - low
     - Converge on two successive reversals at the last step size, and the fourth tracking bit at
       ff.
     - Not yet built. The model's sign-off mode over twelve seeds at each corner.

The divider's restart state and the PFD's clearing muxes were worked through step by step against
the kit cells' pin orders, and no fault was found in them.

Review of the fourth tracking bit, the filtered reference, the drawn TDC and the logic repairs
----------------------------------------------------------------------------------------------

A reviewer with no part in them read the changes made since the review of the repairs in the DCO, bias, output buffer and TDC netlists, the logic, and the loop, model, TDC and flow benches, together with their notes, the architecture and the design review. Nothing was simulated, so every figure below is either quoted from those notes or estimated by hand where the row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - In ``zintap_pi_filter`` the overflow run is now four bits and saturates at 15, but the high
       gear is still entered on ``overflow_run == 7`` (11 before the first lock). The old three-bit
       counter saturated at 7, so the entry was retried on every overflow after the eighth. Now it is
       tried once per run. Two cases then hold the loop in the low gear while every sample
       overflows. The first is a sign reversal (``alternating``) on the eighth overflow, as when the
       phase is thrown from one end of the range to the other. The second is a loss before the first
       lock at 12 of 16 whose last run is 8 to 11 long. S_ACQUIRE is entered from S_TRACK without
       ``filter_load``, so the run is not cleared and is already past 7. The loop then pulls in at
       the low gear's rate, up to the 511-cycle acquisition time-out.
     - high
     - Compare with ``>=`` against the active threshold (or saturate the counter there), and clear
       ``overflow_run`` when ``lock_run`` changes.
     - Two logic bench cases, each checking that gear 2 is reached within two samples. In the first,
       the sign reverses on the eighth overflow while the phase stays beyond the range. In the
       second, a pre-lock loss comes from four overflows, one sample in range and eight overflows.
       Then rerun ``release_early_*`` and the 378-start survey.
   * - P2
     - The exact carry holds for nominal devices only. This is a hand estimate, not simulated. We
       take the kit's pfet_01v8 vth0 mismatch slope of 5.86 mV·µm and a gm/I near 10 /V for a fine
       unit (4 × 1.1/6 µm, 26.4 µm², about 1.5 µA). One unit's current then has an error of about
       1.1% (1 sigma).

       - The carry from tracking 15 to the next fine code compares ``xtrk`` with ``xfine0``. Its
         error is about 1.6% of a fine LSB, or 0.25 tracking steps.
       - The carry from fine 31 to 32 compares ``xfine5`` with ``xfine0`` to ``xfine4``. Its error
         is about 0.09 fine LSB, or 1.4 tracking steps.

       The 1.5% of ``dco_trk_ratio`` is ±0.015 fine LSB at a carry, which is what the model needs to
       follow its linear transfer (N1 failed at carries of 0.59 to 0.92 steps). A part whose lock
       code lies near 31/32, 15/16 or 47/48 can therefore miss bandwidth and peaking while every
       nominal row passes.
     - high
     - Run the DAC deck of the tracking-carry note under the kit's mismatch models, and add a DCO
       row on the worst carry over the samples. If it misses, build fine4 and fine5 from
       thermometer-decoded units and place the tracking unit among the fine units in a common
       centroid. Give the model a carry error drawn from the measured spread.
     - Twenty mismatch samples of the DAC deck at tt, ss and ff. For each sample, read the steps
       at fine 15/16, 31/32 and 47/48 and the tracking carry into each. Then run the model bench at
       N = 10 to 15 with carry errors of ±1.4 tracking steps.
   * - P3
     - A disable of three to five ckr cycles holds the DCO off for only 20 to 60 ns, since
       ``power_left`` keeps ``dco_en`` up for the first two cycles. In that time the minimum
       ``xkick_up`` recharges ``xkick_c`` (400 µm²) only part way. Meanwhile ``xfilt_pre`` pulls the
       gate line ``iref_f`` part way towards vss. The line carries about 2,090 µm² of cell gates,
       12 to 17 pF.

       At the next enable the cells are overdriven, and the bypass hardly conducts because its gate
       is not a threshold above the line. The line then settles through ``xfilt_r`` alone, in 5 to
       8 µs. The band search at 1 µs picks a band for a DCO that is still fast, and the loop drifts
       for several time constants, past the 20 µs cold start. The fast-start note tested only an
       enable from the fully disabled state.
     - medium
     - Give the sequencer a minimum time in RESET with ``dco_en`` low, longer than the recharge of
       ``kick`` and the discharge of ``iref_f`` at ss (for example 16 ckr cycles). Or size
       ``xkick_up`` and ``xfilt_pre`` to reset both nodes within one ckr cycle.
     - Run the start-up deck of the fast-start note with en low for 20, 40, 60 and 320 ns before
       the enable, at tt, ss and ff. The starve node should be within 0.07 mV of its DC value 1 µs
       after the enable. Add a logic bench case with enable low for three cycles that checks how
       long ``dco_en`` stays low.
   * - P4
     - Three different TDC queries now give the thresholds, and none of them uses the loop's timing.

       - The TDC bench ends the reference at 1.9 ns, holds fb high, lets ckr follow the reference's
         fall and reads q at 5.5 ns.
       - The model fit drives ckr from its own source at 1.5 ns, with a 9.9 ns reference, a
         ±150 ps window and 0.5 ps resolution.
       - The loop has a 10 ns reference, the divider's short fb pulse and ckr from the top-level
         buffer. It also runs at xtrtol 7 with a 26.7 ps step limit, where both searches use
         trtol 1.

       The loop's code boundaries already sit 10 to 56 ps later than the bench's thresholds (the
       note on the loop's TDC offset). The fit's thresholds (-17.2 to +70.7 ps) are also about
       20 ps away from the bench's (-37.3 to +48.1 ps) at tt. Neither offset is explained. The
       model's lock, bandwidth and agreement rows rest on the fit's thresholds, and the loop places
       its 50 ps step from the bench's.
     - high
     - Make the TDC bench and the fit share one query script. Add a mode that queries inside the
       loop's timing: a periodic 50 MHz reference, fb from the divider's output stage, ckr from the
       top-level buffer and the loop deck's step control. Take the fit's thresholds and the origin
       of the loop's step from that mode, or show that the short query agrees with it within 2 ps.
     - At tt on the extraction, compare the loop-timing search with the TDC bench's thresholds and
       with the fit's. Repeat the loop-timing search at xtrtol 7 and at trtol 1.
   * - P5
     - The TDC netlist lost its clock and reference wire loads (``cw_rb``, ``cw_fbb``, ``cw_clk``,
       ``cw_clkb``, ``cw_ckrb``), while the drivers were sized for the drawn loads. Those loads are
       about 95 fF on clk and clkb, 100 fF on ckrb and 60 fF on the reference spine. The schematic
       now samples early. Its offsets are -41.3, -51.8 and -28.6 ps at tt, ss and ff, against
       +0.5, -16.0 and +0.7 ps extracted. Its step is 9.2 ps at tt, against 12.1 ps extracted.
       Every run outside signoff uses this netlist, including the loop and model runs that the
       notes quote and the loop's preset gain. Those runs therefore describe a TDC that is not the
       one drawn.
     - medium
     - Put the ``cw_*`` loads back at the extracted values (clk and clkb 95 fF, ckrb 100 fF,
       rb 60 fF, fbb to match, 10 to 12 fF on each s and d node). The schematic should then
       reproduce the extracted offset within a few picoseconds.
     - Run ``bash bench/tdc/run.sh`` at tt, ss and ff on the schematic and on the extraction. The
       offsets should agree within 5 ps and the steps within 5%.
   * - P6
     - ``tdc_missing_codes`` fails on the extraction. Sample 4 of 7 at tt has a missing code (DNL
       1.53 LSB, path 5 moved by -12.2 ps), and ss and ff were not run. Twenty samples at three
       corners cost about 5.5 CPU hours against CI's 300 CPU minutes, so the row cannot run in CI
       either. There are two likely causes. The sampling gates ``xt`` (1/0.15 and 2/0.15 µm) now
       switch on clock edges slowed by about 95 fF, so their threshold mismatch becomes more time.
       The strongest drive ``xa0n`` also lost area (16.12 µm from 19.26).
     - high
     - Separate the two causes as the mismatch note plans, on the schematic with the new widths and
       with the loads of P5, under the same seeds. Then give the sampling gates more area or sharper
       clock edges (an inverter per column at the foot of the tree). Cut the row's cost, for
       example with the fit's 0.5 ps resolution and its shorter query.
     - Run ``tdc_missing_codes`` with the same seven seeds at tt on the schematic and on the
       extraction, then twenty samples at tt, ss and ff.
   * - P7
     - No bench and no model sees the DCO start from its enable through the new filter. The loop
       deck holds bias_en and dco_en high through an or2 from the operating point. The model's DCO
       has no gate-line term. The start-up table is a hand deck at tt, ss and ff.

       The residual error at 2 µs (up to 0.065 mV, 0.7 fine LSB at ff) decays through acquisition
       and the LMS calibration, which the specification's cold start (20 µs, shown by the model)
       leaves out. ``xfilt_en`` and ``xfilt_sw`` are nfets that pass a line near 0.6 to 1.0 V with
       their body at vss. Their overdrive is least at the cold slow crossing (ss, 1.71 V, -40 °C),
       which was not run. The start current, with every cell at Vsg = vdd, is not reported either.
     - medium
     - Make the start-up deck part of the DCO bench. It should print the starve-node error at 1 µs
       and 2 µs after enable and the peak supply current, with a row, at the corners and both
       crossings. Give the model's DCO a start-up drift fitted from it.
     - Run the DCO bench at tt, ss, ff and both crossings, then the model's cold-start survey with
       the fitted drift.
   * - P8
     - The fit reads the tracking step from two points. Each is started from its operating point
       and read from 10 to 20 ns, while the frequency creeps about 2.5% (744 to 763 MHz at band 5,
       tt). That creep is about 80 tracking steps. The fit gives 0.0632 at tt against the DCO
       bench's 0.0624 (+1.3%). The read window alone moved it by 2% (0.0578 over 10 to 20 ns,
       0.0589 to 0.0593 over 20 to 50 ns). The model's check needs about 1.5%, so its agreement at
       a carry can turn on the fit's timing.
     - medium
     - Time the tracking span in one transient after the creep, stepping the tracking code 0 to 15
       at the operating fine code and taking the mean step as the DCO bench does. Fail the fit when
       its ratio is outside 1/16 by more than 0.5%.
     - Run the fit at tt, ss and ff with the read window at 20 to 40 ns, and compare with
       ``dco.trk_ratio`` from the DCO bench.
   * - P9
     - Before the first lock the loss fires at 12 of 16 overflows, which a run of 12 in a row also
       meets. The history counts a sample on the next cycle, so the high gear taken on the twelfth
       overflow lasts one or two samples before the loss sends the sequencer to S_ACQUIRE. The high
       gear is therefore no recovery path before the first lock. A phase that needs it, such as a
       preset error beyond what the low gear pulls in, always costs a loss and a reacquisition. The
       ``release_early_*`` cases never reach it.
     - low
     - Choose one path. Either drop the high-gear wait and let the loss recover, or keep it and give
       the loss a later threshold before the first lock (14 of 16).
     - Logic bench case with a preset 80 ps late at ff, logging gear and state at every sample.
   * - P10
     - On the extraction ckrb lags ckr by about 250 ps (93 ps in the schematic). The retiming
       master and slave are pass gates on ckr and ckrb, so after each ckr edge both pass for about
       250 ps. After the fall of ckr, about 0.9 ns after the reference edge, the pfets of both gates
       conduct, and at that time h is being updated from the new sample. If h reaches q then, the
       logic sees that path one cycle early, and different paths can land on different sides (a
       code bubble). The flow's constraint also still takes q 0.119 to 0.284 ns after ckr, where the
       drawn block gives about 0.4 ns at tt and more than 1.1 ns at ss.
     - medium
     - Derive ckrb from ckr locally in each column, or use a retiming flop on a single clock with
       a local inverter. Take ``tdc_min`` and ``tdc_max`` from the extraction at ff and ss.
     - A periodic query on the extraction at ss and ff with the loop's reference and fb timing. It
       should check that q changes only after the rise of ckr on every path. Then rerun the flow
       bench's ``detector_hold_slack_ns`` with the new delays.
   * - P11
     - The stop detector's clear time is printed (``stop_clear_min_ns``) but judged by no row, and
       the bench's running copy runs at 750 MHz only. A clear during normal running would drop
       pulses at clk_out. The margin is 2.83 ns of fastest clear against about 1.07 ns of low time
       at ff's lowest band (465 MHz), assuming 50% duty from the DCO. The fast crossing at the
       highest supply was not run. The top-level deck with a reset of the logic, which still drops
       every enable at once, was not run at eight DCO phases.
     - low
     - Add a row with ``stop_clear_min_ns`` at least 2 ns, and a running case at 500 MHz in the
       bench. Run the top-level deck that N4 asks for.
     - ``make outbuf`` at ff, highest supply, -40 °C. Then the top-level deck with rst_n pulsed
       at eight DCO phases, counting clk_out pulses after the restart.
   * - P12
     - While the DCO is disabled, ``xoff_p`` holds bias_p at vdd, so ``xbias_nm`` (lvt,
       128 × 12 µm) sits off with the full supply across it. The disabled supply current at ff and
       125 °C with lvt devices is neither measured nor printed.
     - low
     - Print the disabled current of the DCO. If it matters, add a series switch in the bias_p
       mirror.
     - DCO bench with en low at ff, highest supply, 125 °C, reading the supply current.
   * - P13
     - ``xfilt_r`` is commented as 400 kΩ, but the kit model gives l × rsheet = 400 × 1112 Ω, about
       445 kΩ, plus 590 Ω of contacts at tt, with its corner spread on top. The filter corner and
       the fade timing are argued from the smaller value.
     - low
     - State the modelled value and its spread, and check the fade and settling times against the
       largest time constant.
     - Start-up deck at ss and ff, reading the resistor from ``.op``.

P13 was checked with an operating point of the resistor alone at tt and 0.5 V: the kit's model gives 399 kΩ, so the comment stands. The others stand as follows.

- P1 is fixed. The high gear is entered once the overflow run reaches its threshold, and the run is cleared when the wait starts. The logic bench cases ``gear_entry.reversal_on_eighth_overflow`` and ``gear_entry.loss_before_first_lock`` fail on the old logic and pass now (``make logic``).
- P9 is fixed by a later loss before the first lock (14 of 16), with the case ``preset_far.ff_late80``. Finding Q3 below shows that the two-stage filter still overshoots after the high gear, so the row stays listed under Q3.
- P3 was simulated (``bench/dco/startup.sh`` with short disables): a disable of 20 to 60 ns leaves the starve node up to 90 mV high, and it recovers over tens of microseconds. Not fixed.
- P4 is built in part. The TDC bench and the model's fit share one search (``bench/tdc/search.py``), which also has a mode at the loop's timing. That mode places path 4 about 15 ps later than the bench at tt on the extraction, because of the edge rates at the TDC's pins. The loop and the fit still use the bench's mode.
- P5 stays as it is. A drawn block loses its wire loads, and the runs that matter now simulate the extraction.
- P6 is fixed by larger sampling-latch and threshold-buffer devices (the mismatch came from them, not from the drive widths). In the clean-clone CI run of commit 7e5d777 the extraction has no missing code in any of the 60 samples (20 at each of tt, ss and ff).
- P7 has its deck (``bench/dco/startup.sh``, printed by the DCO bench). The starve node is within 0.7 fine LSB from 1 µs after enable at tt, ss, ff and the cold slow crossing. The model still has no start-up term.
- P8 is built. The fit times the tracking span in one transient after the creep and fails at 3% from 1/16. The review's 0.5% is not used, because the local step at ff (fine 33) reads -1.64% with two windows agreeing.
- P12 is measured: 1.75 µA with the DCO disabled at ff, 1.89 V and 125 °C, which does not matter.
- P2, P10 and P11 are open and listed in ``signoff/pending``.

Review of the two-stage filter, the fast TDC search and the other changes of the last revision
----------------------------------------------------------------------------------------------

The changes to the logic, the model, and the TDC, loop and logic benches since the previous review were read together with their notes. The logic bench was run on the changed RTL, and again in a copy with the loss before the first lock moved to 16 of 16 (RTL on the bench's own plant). The model binary was run in ``signoff`` mode on three earlier fits (tt, ss and ff). No transistor bench was run, so the loop and TDC figures below are quoted from the notes or estimated by hand where the row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - The model agreement is now taken from each loop's own lock point, but the figure is still
       divided by the bench's 50 ps. The step that both loops actually see is the 50 ps less the
       transistors' lock point. In the locked tt run of the note on the agreement's lock points
       that lock point is +39.5 ps, so the step is 10.5 ps and the model is given 10.5 ps as well.
       The 20% limit then allows 10 ps of averaged difference, which is the whole step. A model
       that does not respond at all would read about 21% and one that is half wrong about 10%.
       The same offset means that the transistor run starts about 10 ps from lock, not the 50 ps
       that the specification's loop run and the locked row's description assume, and a step
       below one TDC code is the case that R6 found dominated by quantization. The note on the
       TDC at the loop's timing puts the loop's thresholds about 15 ps later than the TDC bench's
       on the extraction at tt, so the offset remains tens of ps with the drawn TDC. The note on
       the drift after the overshoot places the middle TDC boundary of the four-bit tt run near
       -23 ps instead, so the step from the lock point changes by tens of ps from run to run, and
       a fixed divisor cannot follow it. The TDC resized in this revision moves the bench's offset
       at tt from +0.5 to +9.1 ps (ff from +0.7 to +5.5 ps), and the lock point moves with it.
     - high
     - Place the step 50 ps from the transistors' own lock point. Take that point before the run,
       for example from the loop-mode threshold search of paths 3 and 4 beside the preset deck,
       and move the reference by 50 ps from it. Divide the peak difference by the step from the
       lock point that was applied (late minus the transistors' lock point), and fail the figure
       when that step is outside 40 to 60 ps.
     - The loop bench prints the step from its lock point. The agreement test case rerun with the
       bench's lock point moved by +40 ps must judge against a 10 ps step and fail.
   * - Q2
     - The loop bench still cannot finish within its 60 minutes at ss, estimated by hand from the
       notes on the loop's run time and the preset search at ss. On the extraction the loop deck
       runs at about 2 s of CPU a nanosecond on a loaded host, and 1.47 µs are simulated, so about
       49 min. At ss the preset search simulates 1060 ns of DCO instead of 580 ns, about 17.5 min
       at the rate of the tt preset deck (9.6 min for 580 ns) and about 15 min with the new save
       list. That makes about 64 min at ss against the bench's 60 and the plan's 45. At tt the sum
       is about 57 min, leaving 3 min for the model and the comparison. The TDC search beside the
       preset deck is off the wall time only when a core is free, and in CI it is a ninth process
       beside eight jobs. Without a figure at ss, lock_corners, loop_tie and model_agreement have
       no value there. A limit of 90 min would let the run finish, but the three corners would
       then take about 180 of CI's 300 CPU minutes, and the ss run alone would hold about 64 of
       CI's 75 minutes of wall time after the build.
     - high
     - Cut the simulated time ahead of the step, which is 495 ns of the 1.47 µs. Registers could,
       for example, be preset at reset in the co-simulated logic instead of being written over the
       bus, with the held-code window kept at 100 periods. At ss take over the timed code when a
       pair moves by one code, as the preset note proposes. Until cpu_s is under 45 min at every
       corner, the loop rows stay in ``signoff/pending`` with their recorded times.
     - ``signoff sim signoff/zintap.toml loop --corner ss`` in a copy of the tree, printing
       cpu_s and wall_s, then the same at tt and ff.
   * - Q3
     - P9's fix does not hold with the two-stage filter. In ``preset_far.ff_late80`` the high gear
       is taken at cycle 31 (phase 44.4 ps), and the phase is in range at cycles 34 (24.4 ps) and
       35 (-1.3 ps). The sequencer still leaves TRACK for ACQUIRE at cycle 35, because the history
       of the previous 16 samples holds 14 overflows. The high gear then swings the phase to
       -166.7 ps and later to ±230 ps, TRACK is entered again at cycle 172 and lock comes at 188
       (171 cycles after the release). The case passes because it checks only the first sample in
       range, and the logic notes state "without a loss". With the loss moved to 16 of 16 there is
       no loss at cycle 35, but the phase still swings from +24.4 ps to -166.7 ps and +163.1 ps,
       drifts to -49 ps in the low gear, and a loss follows at cycle 113 (lock at 260). The cause
       is the extra cycle: the slews of two more samples are in flight when the first sample in
       range is taken, so the overshoot is about twice the -82 ps that the single-stage filter
       gave in the note on the high gear before the first lock. The same entry occurs in the
       transistor loop. In the four-bit run at tt (single-stage logic, note on the drift after the
       overshoot) the 50 ps step gave 12 overflows, and the high gear taken with the phase already
       within 14 ps swung the TDC to code 0 for five cycles and left the integral 0.1 fine LSB high
       for the rest of the 50 cycles.
     - medium
     - When the high gear sees its first sample in range after slewing, drop the slew steps still
       in the sample register, or step down to gear 1 at once. Then set the loss before the first
       lock so that it cannot fire before that sample acts. The case must require TRACK from the
       release to lock, and the logic notes must give the loss that now occurs.
     - ``bash bench/logic/run.sh`` (RTL, the bench's own plant), trace
       ``trace_preset_far_ff_late80.txt``, columns state and error_ps. The 16-of-16 copy also
       missed ``gear_entry.loss_before_first_lock``, because the high gear is then taken before
       the loss.
   * - Q4
     - The search now reads every decision from the sampling latches. Its only read of q is 12 ns
       after the reference edge, 2 ns after ckr rises, in a query of one cycle. A retiming stage
       that lets the new sample through at the fall of ckr, which is P10's hazard on the
       extraction, holds the same value by then. The ``--check-retiming`` option therefore cannot
       show P10, and no TDC row moves with it.
     - low
     - For P10's test, read q twice in a query of two cycles with opposite decisions, once about
       0.5 ns after the fall of ckr and once just before its rise. At both reads q must still hold
       the previous cycle's decision.
     - The periodic query of P10 on the extraction at ss and ff.
   * - Q5
     - In ``zintap_lock_detect`` the comment above the loss still says that the loop is given 12
       overflows before the first lock, while the code uses 14.
     - low
     - Correct the comment.
     - None needed.

The logic bench passed on the changed RTL with 146 checks, none missed and two listed, a latency of 2 cycles and 48 s of CPU. On the three earlier fits the model agreed with its linear transfer at every ratio. It gave bandwidths of 1.14 to 1.53 MHz and peaking of at most 1.19 dB, with g·K from 1.32 to 1.61 against the target of 1.41. The fits were taken before this revision's fit changes, so these are not the sign-off figures. A linear calculation with 2.5 periods of latency, Kp = 1/16 and Ki/Kp = 2^-6 gives 1.17 MHz and 1.15 dB at g·K = 1.41, and 0.95 to 1.41 MHz at ±15%, which is consistent with the target. What was read is the changes to ``rtl``, ``bench``, ``model``, ``signoff``, ``doc/logic.md`` and the notes changed or added in this revision, against the specification, the architecture, the design review and the tool notes. Of the fit scripts (``bench/model/fit.sh`` and ``fit_dco.py``) only the TDC search call and the tracking-step check were read. The resized TDC (its netlist, layout script and notes) was read as it landed, but none of its figures was rerun, and its mismatch samples at ss and ff are not yet in its notes. Nothing else was read.

Review of the locked loop
-------------------------

The landing in which the transistor loop locks at every corner on the extracted TDC was reviewed
by reading its netlists, benches, logic, model, flow and documents, and by measuring beside a
clean-clone CI run. Each row gives the failing case, its severity, the fix, and the test or run
that covers it now. Rows whose fix is not built yet say so and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - Random jitter reads 19.85 ps against 15. White noise of the bias mirror and the starving
       devices rules beside the filter resistor, so the larger filter alone reaches 13.9 ps.
     - high
     - Source degeneration under the starving devices and the bias mirrors, the larger filter, and
       twice the reference current.
     - Not yet built (``zintap:spec:random_jitter`` in ``signoff/pending``).
   * - V2
     - The estimate runs from 17.1 to 20.7 ps over the LMS's spread of g·K, and counts a resistor
       at a starving device's source as a shared bias source.
     - medium
     - Print the estimate at the low end of the spread, and count such a resistor as its stage's own.
     - Not yet built.
   * - V3
     - A disable of 20 ns leaves the starve node hundreds of fine LSB off 1 us after re-enable.
     - high
     - A wider kick device, and a row on the starve-node error after short disables.
     - Not yet built (``review_p3_short_disable``).
   * - V4
     - Under mismatch the fine 31-to-32 carry is 1.39 ± 1.17 tracking steps, 4 of 30 seeds
       non-monotonic, and the netlists write only m=.
     - medium
     - mult= on arrayed devices and a worst-carry row over 20 seeds.
     - Not yet built (``review_p2_dac_mismatch``).
   * - V5
     - The model and the transistors pull in differently after the step, and the comparison has
       faults of its own in pairing, start state, step, windows and garbled input.
     - high
     - A replay of the transistor run's codes into the model's DCO, thresholds in the loop's
       timing, and the five comparison faults mended with tests.
     - Not yet built (``zintap:spec:model_agreement``).
   * - V6
     - CI took 102 minutes of its 120 in the project's own run, 75 minutes and 305 CPU minutes on a
       clean clone. The loop waited behind the DCO and TDC runs, its deck spent 495 ns before the
       step, and tdc.toml took eight lanes of its own.
     - high
     - The locked limits list the loop's rows first. tdc.toml runs on two lanes, and the models run
       on two lanes fewer than the machine has cores. The loop deck holds the preset codes from
       t = 0 through the logic's co-simulation shell, writes the registers over a 16-bit bus, and
       reaches the step about 195 ns in. The preset search simulates 214 ns of DCO with one try
       (580 before). The flow routes from padded cells with less met1 and met2 capacity in the
       global route and one pin access (2163 CPU s, 5336 before). The TDC, DCO, model, output
       buffer and divider benches are cut. The rerun at 200 points a cycle is not made
       (``loop_tie_time_step``).
     - Clean-clone CI run of commit 87cfe5a, green: wall time 3722 s. The loop runs started with
       sign-off and ended 47 (ss), 53 (tt) and 59 (ff) minutes later. The benches used 327 CPU
       minutes (loop 157, TDC 40 for 63 runs, model 37, flow 36, DCO 32, divider 7.5, tdc.toml's
       TDC runs 6, output buffer 5 and its fault 4, logic and its fault 2), so the 200 aimed at and
       the 240 that may land are missed (``ci_budget`` in ``signoff/pending``). The run before,
       of commit 3c1dde7, took 4392 s and about 440 CPU minutes.
   * - V7
     - The logic bench misses four slips (a settling time-out without an update count, lock one
       sample late, loss at 9 overflows, a BAND write without manual override), and 126 of its 146
       checks run on the bench's own plant.
     - high
     - Cases that catch each slip, the calibration-fail cases on the model, and a failing exit for
       unknown outputs in the reset test.
     - Not yet built.
   * - V8
     - A CTRL write with a ratio outside 10 to 15 is refused whole, so 0x0000 leaves the DCO running.
     - medium
     - A disable is taken whatever the ratio field holds.
     - Not yet built.
   * - V9
     - The logic is 5495 cells before layout, and detailed route starts from 3204 violations.
     - medium
     - Product and division by shift and add, and a smaller swing logic.
     - Not yet built. A flow setting that reuses the global route's pin access was tried and
       not kept (note on the flow's run time).
   * - V10
     - The flow's input delays use the schematic's TDC clock-to-output, while the extraction moves
       q 0.52 to 0.74 ns after ckr at ss.
     - medium
     - Input delays from the extracted TDC.
     - Not yet built (``review_p10_tdc_retiming``).
   * - V11
     - No slip in the DCO's DACs, bias or divider moves a model row through the fit.
     - medium
     - A mistyped drive width of one TDC path, sized from the real fit.
     - Not yet built (``fault_circuit_model``).
   * - V12
     - The README and datasheet lack statuses, a set-up section and true sources, and the review
       table and notes carry stale rows, clock times and build paths.
     - medium
     - Documents read from the run, one current review table, short notes.
     - Not yet built.
   * - W1
     - The CPU cap of 200 minutes is not met by cutting the loop's lead-in alone.
     - high
     - The TDC, DCO, model and flow benches shrink too; 240 CPU minutes is the most that may land.
     - The same CI run: about 440 CPU minutes in the benches (``ci_budget``).
   * - W4
     - A 200 ns lead-in cannot hold codes written over the bus after reset and then time the DCO
       over 100 periods.
     - medium
     - The preset codes are held from t = 0, as the enables are.
     - Loop bench: ``preset_error_pct`` at every corner in the clean-clone CI run of commit 3c1dde7: 0.0001% (tt), 0.0101% (ss) and
       0.0122% (ff), against 0.05%.
   * - W2
     - With degeneration the ss margin from the band search's code to either fine rail falls to
       2.0 to 2.3%, under the ±3% of drift allowed, while the fine span still passes.
     - high
     - A row on the least margin to either fine rail, at least 3%, with the fine DAC sized for it.
     - Not yet built.
   * - W3
     - At ff a 50 ps step from the lock point lands past the TDC's top threshold in the loop's
       timing, near the loss rule before the first lock.
     - high
     - The loop at ff with the step taken from the lock point; a loss there is a fault of the loop.
     - Not yet built (``review_q1_step_origin``).

Faults found in later runs
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - At ff, 125 °C, 1.89 V the settled ring's 0.8 V low level kept the restorer on, so codes
       below 630 MHz gave no divider clock.
     - high
     - A skewed first stage on ring4, tripping higher.
     - ``make dco``: row dco_settled_divider.
   * - D2
     - At ff a 4 ps centre code kept the calibration waiting until lms_fail; other mismatch
       samples locked after 20 µs.
     - high
     - Integral held in a step; wait within one code; first g 9/8 of the estimate.
     - ``make model CORNER=ff``: cold_lock_survey rows.
   * - D3
     - At tt, ss and ff some DCO phases locked after up to 24.5 µs (first halving towards c0, ringing calibration).
     - high
     - Near-range sign, first-swing slip test, calibration gear and step.
     - Model bench: cold_lock_survey rows at every corner.
