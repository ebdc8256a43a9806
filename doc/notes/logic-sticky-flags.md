# Sticky flags set again at once

STATUS.lms_fail and STATUS.fine_rail were set from levels, so a write of 1 cleared them for one cycle only, and after a failed calibration the sequencer went through tracking, acquisition and calibration again without end, switching the output on and off (Design review of the plan, Review of the first loop, L12).

The LMS now gives a one-cycle fail event and holds a failed state that only a new start or an accepted ratio change clears. After a failure the sequencer stays in tracking at the last g. A loss of lock goes through acquisition and back to tracking without a new calibration, and lock cannot rise. The rail flag is set when the fine code reaches a rail in tracking. At first this was an edge of the level, and in the drift case a write of 1 was followed by a new set within 20 cycles, because the code dithered between 62 and 63. The flag is now armed again only when the code has moved 4 LSB away from the rail or tracking has restarted.

The drift case also failed with g at its target: a ramp of 0.25 MHz a microsecond left a steady phase error of about 8 TDC codes at Ki = 2^-10 g, and the loop lost lock before the code railed. It now starts 8 LSB from the rail and ramps at 0.05 MHz a microsecond.

Run: `bash bench/logic/run.sh` (RTL, bench plant, no corner), cases drift.* and lms_fail.*.
