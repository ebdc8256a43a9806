# Zintap logic

The logic closes the loop between the TDC and BB-PFD outputs and the DCO codes, and runs the start-up sequence. It is written in SystemVerilog in `rtl/`, one module a file, and is clocked by ckr, the inverted reference at 50 MHz. The register map is in `registers.md`.

| Module | Function |
|---|---|
| zintap_logic | top: reset synchroniser, output multiplexers |
| zintap_seq | sequencer: RESET, WAIT, BAND_SEARCH, ACQUIRE, CALIBRATE, TRACK, MANUAL |
| zintap_band_search | binary search of the band by counting feedback edges |
| zintap_pi_filter | TDC decode, PI filter with acquisition gear, tracking sigma-delta |
| zintap_lms | sign-sign LMS of the gain multiplier g |
| zintap_lock_detect | lock and loss of lock |
| zintap_regs | registers |
| zintap_cosim | d_cosim shell with one input and one output vector |

## Ports

| Port | Dir | Width | Description |
|---|---|---|---|
| clk | in | 1 | ckr |
| rst_n | in | 1 | asynchronous reset, released on the second ckr edge |
| fb | in | 1 | divider output, clocks the edge counter of the band search only |
| q | in | 8 | TDC thermometer code, retimed on ckr |
| up, dn, lead | in | 1 each | BB-PFD outputs, retimed on ckr |
| bus_we, bus_addr, bus_wdata | in | 1, 3, 16 | register writes |
| bus_rdata | out | 16 | register read data |
| band, fine, trk | out | 4, 6, TRK_BITS | DCO codes |
| div_p, div_rst | out | 3, 1 | divider ratio (N - 8) and restart |
| bias_en, dco_en, out_en | out | 1 each | block enables |
| lock | out | 1 | lock flag |
| state | out | 3 | sequencer state |

zintap_logic has one parameter, TRK_BITS (4), so the tracking DAC steps 1/16 of a fine LSB. zintap_cosim packs the ports as din[13:0] = {rst_n, ckr, fb, q[7:0], up, dn, lead}, din_hold[14:0] = {hold, band[3:0], fine[5:0], trk[3:0]}, din_bus[19:0] = {bus_we, bus_addr[2:0], bus_wdata[15:0]} and dout[24:0] = {band, fine, trk[3:0], div_p, div_rst, bias_en, dco_en, out_en, lock, state}. While hold is high, dout carries the held codes in place of the logic's, so that a bench can start the DCO at its preset before the logic leaves reset. No port is wider than 31 bits, because ngspice's shim for Verilated models sets an input bit by an int shift.

## Loop filter

The TDC count c = popcount(q) gives the error e = c - 4 in range (c = 1 to 7, with no more bits set in q[7:4] than in q[3:0]). On overflow the count itself gives -4 (c = 0) or +4 (c = 8). Up and dn are sampled 10 ns after the reference edge, so they are seen only for errors beyond half a period, where the count has wrapped, and on overflow up alone gives +4 and dn alone -4. After a slip they point the long way round, so after a sample in range an overflow takes the count's sign until the count goes from one end to the other (a sample at the centre code lets the phase leave at either end). A count of 1 to 7 with more bits set in q[7:4], the long delays, than in q[3:0] comes from the falling edge of the reference near half a period, and is taken as an overflow with the last sign. Comparing the halves keeps a code with a bubble at one end in range. A positive error means the feedback is late, and the code rises.

The code is c0 + Kp·u + Ki·Σu with u = g·e, in fine LSB with 8 fraction bits (14 bits), saturating at 0 and 63.996. Kp = 2^-kp_shift and Ki = 2^-ki_shift fine LSB per TDC code at g = 1 (reset 2^-4 and 2^-10). g reaches the filter with 9 fraction bits. The integral is held in code units with 8 more fraction bits, so a change of gain or gear alters only later steps and the code never jumps.

The loop is designed for g·K = 1.41 TDC codes per fine LSB and cycle, where K is the plant's gain. With Kp = 1/16, Ki/Kp = 2^-6 and the filter's 2.5 periods of latency, the model gives a closed-loop bandwidth of 1.10 to 1.72 MHz and at most 1.3 dB of peaking over tt, ss and ff (see `notes/logic-filter-pipeline.md`). The target was lowered from 1.5, because the extra cycle raises the bandwidth and the LMS's spread of g·K reaches about 1.2 times its target.

The acquisition gear (gear 2) raises Kp ×4 and Ki ×16 for errors in range. While the TDC overflows in gear 2, the code moves by fixed amounts whatever g is: a proportional step of 1/8 fine LSB and an integral slew of 1/4 LSB a cycle. A reversal of the step therefore moves the phase by at most 20 ps in a cycle (80 ps a fine LSB at 500 MHz on ff), less than 3.5 TDC steps of 7 ps. Between crossings of zero phase the slew takes the frequency about as far past the target as it started before it, so at each reversal the integral goes halfway back to its value at the start of the swing, and the slew halves. A swing that starts at such a jump starts at its turning point, and its reversal moves the integral a quarter of the way back. A slip of a whole period restarts the swing, because the tri-state PFD then reads the phase as small again. The slew returns to 1/4 LSB whenever the phase crosses half a period outwards (see `notes/logic-acquisition-slips.md`). In the first swing of a cold acquisition, which starts at fine 32 up to half a band off, the halving takes the slip point unless the swing is symmetric (the integrals at the outward and inward crossings of half a period sum to those at the start and at the reversal, within a fine LSB) and |start - slip| times the cycles since the inward crossing reaches 175 fine LSB cycles, which a turn back from beyond half a period needs at any DCO gain up to 80 ps a fine LSB a cycle (see `notes/cold-start-phase-survey.md`).

A reversal counts at once, except right after a sample with up or dn, where two samples of the new sign are needed: as the phase passes half a period the feedback edge moves past the sampling edge, and for one cycle the retimed code is stale while up and dn have gone. Gear 2 is taken at load from the band search and after 8 overflows in a row, or 12 in TRACK before the first lock. A run longer than that takes it on its next overflow, as after an entry refused at a reversal or a loss before the first lock, and the run restarts as the wait of 12 begins. It steps down to gear 1 (Kp ×2, Ki ×4) when the sign reverses twice within 15 cycles, after its fourth reversal, or after 8 samples in range. Gear 1 steps down to gear 0 after 8 samples in range. Samples in range are counted whether or not they are consecutive (see `notes/logic-acquisition-limit-cycle.md`). In CALIBRATE gear 2 is not taken, and gear 0 has four times the integral gain of tracking (Ki/Kp = 2^-4), so that the phase returns to the centre code between the LMS's steps in tens of cycles rather than the 50-cycle slow pole of the tracking filter.

The code's bits 13:8 drive fine, the next TRK_BITS bits drive trk, and a first-order sigma-delta on the remaining bits adds its carry to the {fine, trk} value, saturating at its top. The filter ignores the first two TDC samples after each release of the divider, and the lock detector the first three.

The filter has two register stages, because the decode, the product, the shifts and the clamped sums do not fit in one ckr period at the slow corner (see `notes/logic-filter-pipeline.md`). The first stage decodes the sample and registers the proportional and integral steps and the swing events. The gear and the sign logic also act in this stage. The second stage forms the integral and the code from registers only, and the DAC code is registered with them. The DAC code therefore changes two ckr cycles after the edge that retimes q, which is 2.5 reference periods after the feedback edge that the TDC sampled. The sigma-delta takes its carry from the registered code, so the fraction below the tracking DAC lags by one more cycle. The calibration's injected step bypasses the first stage and reaches the DAC code one cycle after it is applied. The logic bench measures the latency as 2 cycles.

## Sequence

| State | Action | Leaves when |
|---|---|---|
| RESET | everything off, divider held | enable and start |
| WAIT | bias and DCO on | CTRL.wait cycles have passed |
| BAND_SEARCH | four steps of band search | the search is done |
| ACQUIRE | loop closed from fine 32, high gear | 16 samples in range in a row in gear 0, or 511 cycles |
| CALIBRATE | LMS of g | converged or failed |
| TRACK | loop closed, lock detection, output on | loss of lock, ratio change |
| MANUAL | BAND and FINE drive the DACs, output on | manual override cleared |

From WAIT the sequencer goes to MANUAL under manual override, and to TRACK under start in tracking, where it loads BAND, FINE (as c0 with its fraction) and GAIN, freezes the LMS and marks it converged, and releases the divider. Under start in tracking the DACs already take BAND and FINE in WAIT, so that the DCO has settled on them at the release. A loss of lock in TRACK goes back to ACQUIRE, or to BAND_SEARCH with a new calibration when the integer fine code is at 0 or 63. An accepted change of ratio in BAND_SEARCH to TRACK also restarts the band search and the calibration. The band never moves in tracking.

After a failed calibration the sequencer tracks at the last g with STATUS.lms_fail set and the lock flag low. A loss of lock then passes through ACQUIRE back to TRACK without calibrating, and the calibration runs again only after a new start or an accepted ratio change.

## Band search

The search runs at fine 16, half a band below the middle of the fine range, so that the target lies within about half a band (16 LSB) of fine 32 in the chosen band. Each step holds the divider in restart for 1 cycle, releases it for 33 cycles, and holds it again for 2, 36 cycles in all. The four steps take 144 cycles (2.9 µs). Acquisition then starts from fine 32.

The divider's restart holds its cells in the state that follows the output pulse and releases them on a reference edge, so the first period after release is N, and the PFD is cleared with the divider. With the DCO on target, 32 feedback edges fall in the window, or 33 when the last one beats the restart. A count below 32 means slow and above 33 means fast, and in between the arbiter's lead, sampled at the last cycle of the window, decides (lead = 1, feedback late, means slow). A first period of 8 input edges, as in the first divider, would shift every count by up to one edge and make the search read the starting phase.

The logic needs the following from the BB-PFD. At the ckr edge where div_rst rises, lead must hold the arbiter's decision on the last edges before it (the 32nd reference and feedback edges after the release), so the PFD must not be cleared before the reference edge that follows that ckr edge. While the divider is held, up and dn are ignored by the search and the filter is open, so they may take any value, but the PFD and arbiter must be cleared and released with the divider on the same reference edge, so that the first comparison after release is between the next reference edge and the first feedback edge, N periods later. The filter ignores the first two samples after release in any case.

The edge counter runs on fb and is cleared asynchronously by a ckr register. It is cleared and read only while the divider is held in restart, at least two cycles after div_rst rose, so fb is quiet whenever ckr touches it. The difference between the counts of the first two steps, which are 4 bands apart, is kept for the first gain of the calibration.

## Calibration

The LMS normalises g·K to 1.41. Its first gain comes from the band search: the count difference over 4 bands gives the fine step as a share of the target frequency, taking 31 fine LSB a band, and with a TDC step of 12 ps g = 3.40 / count_step. GAIN scales that estimate (32 = as estimated). As acquisition starts, g is set to 9/8 of that estimate, and the calibration starts from there. Over the corners and TDC steps of 7 to 21 ps the start lies from 0.55 to 3.9 times the converged g in the model, highest at ff, N = 10. After a start in tracking, with no search, the calibration starts from GAIN.

An update waits at least 4 cycles and until the error has stayed within one code of the centre for 3 samples in a row and is 0 in the last, then holds the filter's code at its integral (without the proportional step) and adds a code step of g·137/256 fine LSB for 4 cycles, waits 3 cycles, steps back for 4 cycles and waits 3 more. At the target each step moves the phase by 3 TDC codes, half a code inside the TDC range, so the two moves add up to 6. A larger sum, or an overflow after the first step, moves g down by a factor 1 - 2^-k, and a smaller sum moves it up by 1 + 2^-k. An overflow only at the end of the step back is a drift, and the update is void. The order of the two steps alternates between updates.

k starts at 2 and grows by one at each change of direction. At k = 4 each decision takes the sum of two updates, one of each order, against 12, and a decision in the direction of the two before it moves g by 1/8 rather than 1/16. The LMS has converged at the first change of direction at k = 4. It fails when g reaches 1/16 or 7.97, or after 24 updates, including waits for the centre code that timed out, and keeps the last g (see `notes/logic-lms-noise.md` and `notes/lms-narrow-centre-code.md`).

## Lock detection

Lock is set after LOCK.count consecutive samples within LOCK.window codes of 4, with the LMS converged, and holds until a loss of lock. A loss is 8 overflows among the last 16 samples once lock is set, and 14 in TRACK before it, so that the high gear taken on the twelfth overflow can bring the phase back (see `notes/logic-gear-before-lock.md`). On a disable out_en falls first, and bias_en and dco_en two ckr cycles later. It clears lock, and sets the sticky STATUS.lock_lost when lock was set. The lock output falls as soon as the sequencer leaves TRACK.

## Verification

`bench/logic/run.sh` builds a Verilator testbench (`bench/logic/tb_loop.cpp`) that closes the loop around a discrete-time plant: a DCO linear in band, fine and trk (370 MHz at band 0 and fine 0, 47 MHz a band, 1.5 MHz a fine LSB, so 40 ps a cycle at 750 MHz), a divider whose first period after release is N, a TDC with thresholds at (i - 3.5)·12 ps that samples the reference square wave at the feedback edge, and a tri-state PFD whose state and first edge give up, dn and lead. TDC and PFD outputs are retimed at each ckr edge. The script then runs the Icarus reset test (`bench/logic/reset_test.sh`), and fails when a case misses, when the calibration-fail figure is not 1 or when an output is unknown after reset. Under signoff it prints the figures and leaves them to the rows. The figures below come from that run, at RTL with the testbench's plant, not from the transistor blocks.

| Case | Result |
|---|---|
| start in tracking at N = 15, feedback 50 ps late, g = 1.0, lock count 16 | lock 24 cycles after the divider release, then every code within ±1 for 200 cycles |
| same, 50 ps early | lock 24 cycles after the release, codes within ±1 |
| start in tracking at g for the target, first edge one DCO period early, then 50 ps (tt, ss, ff) or 60 ps (ff) late or early | lock 27 to 40 cycles after the release, no loss |
| start in tracking at ff, 80 ps late | high gear on the twelfth overflow in TRACK, phase in range 3 samples later without a loss, lock 171 cycles after the release |
| cold start at N = 10 | lock at 13.1 µs, band 2 |
| ratio 9 written | refused, STATUS.ratio_error set, loop stays locked |
| N 10 to 15 while locked | band search at once, lock again 451 cycles (9.0 µs) later in band 7 |
| N 15 to 10 | band search, lock 636 cycles (12.7 µs) later in band 2, as before |
| g needed below 1/16 (TDC step 1.33 ps), start at twice the target | g at 1/16 and lms_fail at 12.2 µs, then 1000 cycles in tracking at that g without lock or calibration, flag cleared for good by a write of 1, set again after a new start |
| g needed above 7.97 (TDC step 300 ps), start at two thirds of the target | g at 7.97 and lms_fail at 5.7 µs, then as above |
| latency from the retiming edge to the DAC code | 2 cycles |
| TDC codes forced after lock: one sample at count 3, seven at 8, then count 0 (a reversal on the eighth overflow) | gear 2 two samples after the reversal |
| TDC codes forced before lock: four overflows, one sample in range, overflows until the loss | gear 2 on the first sample of ACQUIRE |
| DCO drifting -0.05 MHz/µs after lock at fine 56 | fine_rail set with the band kept, cleared by a write of 1 and not set again while the code stays at the rail, then loss of lock, band search, lock in band 8 |
| loss of lock forced by a 400 ps step from a preset in tracking, g as the loop bench writes it: 28 ps a fine LSB with 12 ps TDC step (tt), 80 and 7 ps (ff, N = 10), 28 and 21 ps (ss) | lock again 149, 207 and 172 cycles after the loss, then codes within ±1 for 100 cycles |
| same with the DCO jumping 13 LSB up or down (tt) or 8 LSB up (ff) | lock again 243, 282 and 278 cycles after the loss |
| band search for 80 targets over two bands at N = 10 and 15, random DCO phase | target always within 16.8 LSB of fine 32 in the chosen band |
| cold starts at N = 10 to 15, TDC step 7, 12, 21 ps, DCO gain ×0.7, 1.0, 1.35 | all 54 lock within 20 µs, from 11.0 to 18.1 µs (median 13.1 µs), g within 0.87 to 1.10 of its ideal value |
| reset test, random and unknown inputs | no unknown output |

The bench also closes the same logic around the loop model's plant, linked from `model/src`: an event-driven DCO on a fitted law, the divider with its delay, the TDC's thresholds and the BB-PFD with its arbiter. The law is the model's straight one, scaled like the bench's own plant. These cases run on that plant, not on the transistor fit of a corner.

| Case on the model's plant | Result |
|---|---|
| cold starts at N = 10 to 15, with TDC step 12 ps and DCO ×1.0, 7 ps and ×1.35, 21 ps and ×0.7 | all 18 lock within 20 µs (10.9 to 16.8 µs), g·K 1.28 to 1.50 against 1.41 |
| 400 ps step of the reference after lock at N = 10 and 15 | loss of lock, then lock again 327 and 241 cycles after the loss |

The testbench's survey mode (`tb_loop RUN_DIR survey`) runs the same spread at seven target positions (0.1 to 0.7 of a band above fine 16), 378 cold starts. In the last run every start calibrated and locked, at a median of 13.0 µs and a 90th percentile of 15.2 µs, and every g ended within 0.84 to 1.15 of its ideal value. Two starts took 20.34 and 20.10 µs, both at TDC step 21 ps with DCO gain ×0.7 (N = 13, position 0.2 and N = 15, position 0.5), where the first g is 0.45 of the ideal one and acquisition runs to 450 to 510 cycles. On average the search takes 145 cycles, acquisition 245 and calibration 148. The starts that were slow or missed g in some revision are listed cases of the bench (survey.*), printed but not failing it.

The d_cosim shell is built by `bench/logic/build_cosim.sh` and checked by `bench/logic/cosim_check.sh`, which drives it in ngspice through adc_bridge and dac_bridge with all delays set. Under manual override with BAND = 7 and FINE = 32.5 the outputs hold band 7, fine 32 and trk 4, and with FINE = 32.53125 trk takes 5 in one cycle of four. The preset write sequence of `registers.md` (band 11, FINE 33.40625, lock count 16) then gives WAIT at the next edge and TRACK with the divider released five edges later, with the DAC codes unchanged from the FINE write on, and, with the TDC inputs held at the centre code, lock 18 cycles after the release.
