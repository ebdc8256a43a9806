# LMS measurement

The first calibration compared the TDC code before and after one step of the code. Over the plant spread of the bench (TDC step 7 to 21 ps, DCO gain 0.7 to 1.35 of nominal, N = 10 to 15) it ended with g between 0.6 and 2.4 of the value that gives the target loop gain.

Three effects added up. The hold of the filter dropped the proportional term, which moved the code by an amount set by the starting error. With the loop open, any residual frequency error of the integrator drifted the phase by up to three codes over the step in high-gain plants, and the alternating sign then gave a reversal at every update, which looked like convergence. The loop also parks the phase at one side of the centre code, so one code of quantisation error kept the same sign.

A step now starts only when the error is 0 and holds the code where the loop left it. Each update steps out and back, and compares the sum of both moves (7 codes at the target) so that a drift cancels, and the order of the two steps alternates between updates. Over 156 cold starts g ends within 0.86 to 1.15 of the ideal value.

Run: `bash bench/logic/run.sh` (RTL, no corner), case spread.*, and the survey mode of the same testbench (`tb_loop RUN_DIR survey`).
