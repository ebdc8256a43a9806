# lms_fail not raised

With the DCO gain a sixteenth of nominal the calibration case never set lms_fail. The loop could not settle, so every calibration update waited for a sample in range and restarted, and the update count never advanced.

A settling phase that ends without the centre code now counts as an update without a step, so the calibration fails after 24 updates. ACQUIRE also hands over to CALIBRATE after 256 cycles, so a loop that cannot settle reaches the calibration and its flag.

Run: `bash bench/logic/run.sh` (RTL, no corner), cases lms_fail.dco_gain_low and lms_fail.dco_gain_high.
