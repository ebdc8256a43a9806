# Zintap logic

The logic closes the loop between the TDC and BB-PFD outputs and the DCO codes, and runs the start-up sequence. It is written in SystemVerilog in `rtl/`, one module a file, and is clocked by ckr, the inverted reference at 50 MHz. The register map is in `registers.md`.

| Module | Function |
|---|---|
| zintap_logic | top: reset synchroniser, output multiplexers |
| zintap_seq | sequencer: RESET, WAIT, BAND_SEARCH, ACQUIRE, CALIBRATE, TRACK, MANUAL |
| zintap_band_search | binary search of band and fine code by counting feedback edges |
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
| band, fine, trk | out | 4, 6, 3 | DCO codes |
| div_p, div_rst | out | 3, 1 | divider ratio (N - 8) and restart |
| bias_en, dco_en, out_en | out | 1 each | block enables |
| lock | out | 1 | lock flag |
| state | out | 3 | sequencer state |

zintap_cosim packs these as din[26:0] = {rst_n, ckr, fb, q[7:0], up, dn, lead, bus_we, bus_hi, bus_addr[2:0], bus_byte[7:0]} and dout[23:0] = {band, fine, trk, div_p, div_rst, bias_en, dco_en, out_en, lock, state}. Its byte bus stores the high byte when bus_hi = 1 and writes the word when bus_hi = 0.

## Loop filter

The TDC count c = popcount(q) gives the error e = c - 4 in range (c = 1 to 7). On overflow the count itself gives -4 (c = 0) or +4 (c = 8). Up and dn are sampled 10 ns after the reference edge, so they are seen only for errors beyond half a period, where the count has wrapped, and on overflow up alone gives +4 and dn alone -4. The arbiter output lead is used only by the band search. A positive error means the feedback is late, and the code rises.

The code is c0 + Kp·u + Ki·Σu with u = g·e, in fine LSB with 8 fraction bits (14 bits), saturating at 0 and 63.996. Kp = 2^-kp_shift and Ki = 2^-ki_shift fine LSB per TDC code at g = 1 (reset 2^-4 and 2^-10). The integral is held in code units with 8 more fraction bits, so a change of gain or gear alters only later steps and the code never jumps.

The acquisition gear raises Kp ×4 and Ki ×16 (gear 2) after 4 overflows in a row and steps down through Kp ×2, Ki ×4 (gear 1) after every 8 cycles in range, counted whether or not they are consecutive. A single overflow therefore neither raises the gear nor restarts the count (see `notes/logic-acquisition-gear.md`).

The code's bits 13:8 drive fine, bits 7:5 drive trk, and a first-order sigma-delta on bits 4:0 adds its carry to the 9-bit {fine, trk} value, saturating at 511. The filter ignores the first two TDC samples after each release of the divider.

The code is computed from the inputs present at a ckr edge and registered together with the sigma-delta output at that edge. The DAC code therefore changes one ckr cycle after the edge that retimes q, which is 1.5 reference periods after the feedback edge that the TDC sampled. The logic bench measures this latency as 1 cycle.

## Sequence

| State | Action | Leaves when |
|---|---|---|
| RESET | everything off, divider held | enable and start |
| WAIT | bias and DCO on | CTRL.wait cycles have passed |
| BAND_SEARCH | band and fine search | the search is done |
| ACQUIRE | loop closed from the search code, high gear | 16 cycles in range and gear 0, or 256 cycles |
| CALIBRATE | LMS of g | converged or failed |
| TRACK | loop closed, lock detection, output on | loss of lock, ratio change |
| MANUAL | BAND and FINE drive the DACs, output on | manual override cleared |

From WAIT the sequencer goes to MANUAL under manual override, and to TRACK under start in tracking, where it loads BAND, FINE (as c0 with its fraction) and GAIN, freezes the LMS and marks it converged, and releases the divider. Under start in tracking the DACs already take BAND and FINE in WAIT, so that the DCO has settled on them at the release. A loss of lock in TRACK goes back to ACQUIRE, or to BAND_SEARCH with a new calibration when the integer fine code is at 0 or 63. An accepted change of ratio in BAND_SEARCH to TRACK also restarts the band search and the calibration. The band never moves in tracking. A fine code at a rail in TRACK sets STATUS.fine_rail.

## Band search

Each step holds the divider in restart for 3 cycles, releases it for 33 cycles, and holds it again for 3. With the DCO on target 32 or 33 feedback edges fall in the window, since the last one races the restart. A count below 32 means slow and above 33 means fast, and in between the arbiter's lead, sampled at the end of the window, decides (lead = 1, feedback late, means slow). The four band steps run at fine 32. A fifth step at fine 56 in the chosen band moves to the band above when it is still slow. Four more steps then decide fine bits 5 to 2, and the search ends at the middle of the last interval, about 2 LSB from the target (see `notes/logic-acquisition-pull-in.md`). The nine steps take 351 cycles (7.0 µs).

The edge counter runs on fb and is cleared asynchronously by a ckr register. It is cleared and read only while the divider is held in restart, at least two cycles after div_rst rose, so fb is quiet whenever ckr touches it.

## Calibration

The LMS normalises g·K, where K is the loop gain in TDC codes per fine LSB and cycle, to 2.11, which gives the 1.0 MHz bandwidth at Kp = 1/16. An update waits at least 8 cycles for the error to be 0, then holds the filter's code and adds a code step of g·53/256 fine LSB for 8 cycles, waits 4 cycles, steps back for 8 cycles and waits 4 more. At the target each step moves the phase by 3.5 TDC codes, so the two moves add up to 7. A larger sum, or an overflow, moves g down by a factor 1 - 2^-k, and a smaller sum moves it up by 1 + 2^-k. The order of the two steps alternates between updates. k starts at 3 and grows by one at each change of direction (or a sum of exactly 7), and the LMS has converged at the first change of direction at k = 6. It fails when g reaches 0.125 or 7.97, or after 24 updates, including waits for the centre code that timed out. On failure g returns to GAIN and the lock flag cannot rise (see `notes/logic-lms-measurement.md`).

## Lock detection

Lock is set after LOCK.count consecutive samples within LOCK.window codes of 4, with the LMS converged, and holds until a loss of lock. A loss is 8 overflows among the last 16 samples. It clears lock, and sets the sticky STATUS.lock_lost when lock was set. The lock output falls as soon as the sequencer leaves TRACK.

## Verification

`bench/logic/run.sh` builds a Verilator testbench (`bench/logic/tb_loop.cpp`) that closes the loop around a discrete-time plant: a DCO linear in band, fine and trk (370 MHz at band 0 and fine 0, 47 MHz a band, 0.95 MHz a fine LSB), a divider restarted on the reference edge after div_rst changes, a TDC with thresholds at (i - 3.5)·12 ps that samples the reference square wave at the feedback edge, and a tri-state PFD whose state and first edge give up, dn and lead. TDC and PFD outputs are retimed at each ckr edge. The script then runs the Icarus reset test (`bench/logic/reset_test.sh`). The figures below come from that run, at RTL with the testbench's plant, not from the transistor blocks.

| Case | Result |
|---|---|
| start in tracking at N = 15, feedback 50 ps late, lock count 16 | lock 25 cycles after the divider release |
| same, 50 ps early | lock 29 cycles after the release |
| cold start at N = 10 | lock at 16.8 µs |
| N 10 to 15 while locked | band search at once, lock again 13.8 µs later in band 7 |
| N 15 to 10 | band search, lock 15.0 µs later in band 2, as before |
| ratio 9 written | refused, STATUS.ratio_error set, loop stays locked |
| DCO gain /16 and ×16 | lms_fail set, no lock |
| latency from the retiming edge to the DAC code | 1 cycle |
| DCO drifting -0.25 MHz/µs after lock | fine_rail set with the band kept, then loss of lock, band search, lock in band 8 |
| band and fine search for 80 targets spread over two bands at N = 10 and 15 | target always inside the chosen band's fine range, search code within 4 LSB of the exact code |
| cold starts at N = 10 to 15, TDC step 7, 12, 21 ps, DCO gain 0.7, 1.0, 1.35 | all 54 lock, the slowest at 26.6 µs, g within 0.87 to 1.11 of its ideal value |
| reset test, random and unknown inputs | no unknown output |

The slowest cold starts are in the plants of highest gain (7 ps TDC step with 1.35 of the nominal DCO gain), where the acquisition at g = 1.0 cannot settle and waits for its 256-cycle limit before the calibration lowers g. A GAIN preset nearer the corner's value, written under manual override before the start, avoids the wait.

The d_cosim shell is built by `bench/logic/build_cosim.sh` and checked by `bench/logic/cosim_check.sh`, which drives it in ngspice through adc_bridge and dac_bridge with all delays set. Under manual override with BAND = 7 and FINE = 32.5 the outputs hold band 7, fine 32 and trk 4, and with FINE = 32.53125 trk takes 5 in one cycle of four. The preset write sequence of `registers.md` (band 11, FINE 33.40625, lock count 16) then gives WAIT at the next edge and TRACK with the divider released five edges later, with the DAC codes unchanged from the FINE write on, and, with the TDC inputs held at the centre code, lock 18 cycles after the release.
