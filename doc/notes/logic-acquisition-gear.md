# Acquisition gear at N = 10

At N = 10 the cold start never left ACQUIRE. The TDC code ran through 0 to 8 and back with a period of about 10 cycles and a phase swing of about ±52 ps, and the gear stayed at 2.

The loop gain at the preset g = 1.0 is about 3.2 TDC codes a fine LSB a cycle at N = 10, against 2.1 at N = 15. With Kp ×4 in the high gear the proportional gain is 0.8 a cycle, and with two cycles of latency the phase overshoots just beyond the TDC range. Each single overflow raised the gear again and restarted the count of 8 cycles in range, so the step down never came.

The high gear is now taken after 4 overflows in a row, and the step down counts every cycle in range rather than 8 in a row. Leaving ACQUIRE needs 16 cycles in range in a row and gear 0, and ACQUIRE passes to CALIBRATE after 256 cycles (5 µs) if it has not settled. A first fix that lowered a ceiling on the gear at each change of sign of the overflows stalled slow loops in the lowest gear, because an ordinary pull-in also crosses the range once.

Run: `bash bench/logic/run.sh` (RTL, no corner), case ratio.cold_start_lock_n10, trace `trace_ratio.txt`.
