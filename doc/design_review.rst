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
       +2.10% at tt, ss and ff.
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
       from 50 ps early is not yet built.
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
     - The LMS aims at g·K = 1.5.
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
     - A fine span of 2.1 band steps. The fourth tracking bit is due at ff near 500 MHz, where one
       tracking step moves the edge 12.0 ps against a 9.88 ps TDC step.
     - ``make dco``: row dco_fine_span (at least 2), 2.111, 2.174 and 2.046 at tt, ss and ff.
       Model: temperature ramp after lock holds every ratio at ff and five of six at ss (listed).
       The fourth tracking bit is not yet built (listed).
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
