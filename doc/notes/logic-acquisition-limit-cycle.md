# Limit cycle in the high gear

In the transistor loop at tt, after a loss of lock at cycle 11, the high gear's proportional term moved the fine code by about 2 LSB a cycle (28 to 30), some 56 ps of phase a cycle, and from cycle 32 to 50 the loop held a limit cycle of about ±250 ps with the TDC count at 0 or 8 (Design review of the plan, Review of the first loop, L16; figure from the schematic). The high gear scaled the overflow error of ±4 codes by g and Kp ×4, so at the preset g = 1.0 a reversal of the sign moved the code by 2 LSB. The gear stepped down only after 8 samples in range, and a phase that jumps across the range in one cycle never gives them.

The logic bench did not show it with a plain 400 ps phase step. With the DCO also jumping 13 fine LSB (1.8% at tt, as the first loop's activity-dependent frequency did), the previous revision of the logic did not lock again within 1000 cycles (case relock_tt_n15_fast13, 28 ps a fine LSB, 12 ps TDC step, g = 1.0).

The fix, in `rtl/zintap_pi_filter.sv`:

- While the TDC overflows in the high gear, the proportional step is a fixed 1/8 fine LSB and the integral slews a fixed 1/4 LSB a cycle, whatever g is. A reversal of the proportional step moves the phase by at most 20 ps in a cycle (80 ps a fine LSB at 500 MHz on ff), inside 3.5 TDC steps of 7 ps.
- The gear steps down when the sign reverses twice within 10 cycles, after the fourth reversal, or after 8 samples in range. It rises again only after 8 overflows in a row.
- Near half a reference period the TDC flops see the falling edge of the reference and give counts of 1 to 7 with more bits set in the upper half of the code than in the lower half, and the sign inverted. Those codes now count as overflow, because they had given false samples in range and false reversals.
- As the phase passes half a period, the feedback edge moves past the sampling edge of ckr, and for one cycle the retimed code is the last cycle's while up and dn have gone. After a sample with up or dn, a reversal now needs two samples of the new sign.

After the fix the same case locks again 213 cycles after the loss, and the other relock cases (400 ps step alone, ±13 LSB jumps, plants like ss and ff with g preset as the loop bench writes it) take 118 to 278 cycles.

Run: `bash bench/logic/run.sh` (RTL, bench plant, no corner), cases relock_*, traces `trace_relock_*.txt`.
