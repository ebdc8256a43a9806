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
     - ``zintap_pi_filter``. The model's cold start at every corner and N = 10 and 15 is not yet
       built.
   * - R3
     - One fine LSB held for a cycle moves the feedback edge by 20 to 54 ps, wider than the lock
       window, so a sigma-delta on the fine LSB restarts the lock count.
     - high
     - A 3-bit tracking DAC of 1/8 fine-LSB cells. The sigma-delta dithers the tracking LSB.
     - ``make dco`` prints ``trk_step_mhz`` at each corner. The model's code histogram at ff over
       5000 cycles is not yet built.
   * - R4
     - Ki/Kp = 2^-5 gives 1.9 to 2.4 dB of peaking with two or three cycles of latency.
     - high
     - Ki/Kp = 2^-6 (FILTER reset value: kp_shift 4, ki_shift 10).
     - The logic bench prints ``latency_cycles``. Bandwidth and peaking from the model are not yet
       built.
   * - R5
     - A preset half a fine LSB off drifts the edge 13 ps a cycle and leaves the run outside the
       TDC range.
     - high
     - The preset carries 8 fractional bits, taken from the loop bench's own DCO measurement at the
       preset band with the loop's loads and time step, over 150 periods at the two codes around
       750 MHz.
     - ``make loop`` prints ``preset_fine``. The runs with the preset moved by +/-0.25 LSB are not
       yet built.
   * - R6
     - A 20% agreement on a 50 ps step is less than one TDC code, and one sigma-delta carry a cycle
       apart is 40 to 50% of the step.
     - high
     - Phase errors are compared after an 8-cycle moving average, each loop from its own locked
       code.
     - Not yet built (the model).
   * - R7
     - Up and dn sampled 10 ns after the reference edge see only errors above half a period, so the
       band search can read the starting phase and choose a band 1.4 steps off.
     - medium
     - Each search step restarts the divider and the PFD on a reference edge, counts feedback edges
       over 32 cycles and takes the arbiter's sign at the last edge. The divider has a restart
       input, retimed to the reference in the top level.
     - ``zintap_band_search`` and ``zintap_top``. The search from eight phases and both PFD states
       is not yet built.
   * - R8
     - A plain beta-multiplier current rises by about 1.9 from -40 to 125 C, so a die that warms
       after lock rails the fine code.
     - high
     - The band never moves in tracking, the bias mixes in a complementary term, and a fine code at
       a rail sets a status bit.
     - ``make dco`` prints ``drift_pct`` at fixed codes from -40 to 125 C at each corner. The
       ring speeds up by about 0.1% a kelvin at a fixed current, so the bias current now falls with
       temperature (1.09 times its 27 C value at -40 C, 0.87 times at 125 C). The schematic gives
       -2.67% at tt and -0.93% at ff, but -20.2% at ss, where the cold ring no longer follows its
       current. The ss case is listed in ``signoff/pending``.
   * - S1
     - Drift after lock can exceed the fine range left, because lock may land up to half a band off
       centre. The band never moves, so the clock leaves its frequency.
     - high
     - Loss of lock with the fine code at a rail restarts from the band search. The bias now falls
       with temperature against the ring's own drift (see R8). The ss corner and a fine span with
       room for the drift are still open.
     - ``make dco`` prints ``drift_pct`` (see R8; at ss the drift is several times the fine range left).
       The model case that ramps temperature after lock is not yet built.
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
