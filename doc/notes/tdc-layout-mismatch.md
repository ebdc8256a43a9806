# TDC layout: a missing code under mismatch at tt

With the layout key in the models configuration, the mismatch row tdc_missing_codes runs on the extraction. Of the first seven samples at tt, sample 4 has one missing code (largest DNL 1.53 LSB). Its thresholds 4 and 5 sit at +11.91 and +5.66 ps, against +6.57 and +17.90 ps without mismatch, so path 5 moved by -12.2 ps, about one step. The other six samples give steps of 10.97 to 12.65 ps, no missing code, and a largest DNL of 0.50 to 0.81 LSB. Seen with `signoff sim signoff/zintap.toml tdc --corner tt`, on the extracted layout. The run was stopped after these seven samples of twenty, and ss and ff were not run.

The schematic passed the same row with no missing code at tt, ss and ff, at a step of 12.19 ps at tt. The extracted nominal step is the same, so the spread of the thresholds under mismatch must have grown. Two causes are likely and neither has been checked yet:

- the narrowed drive widths (16.12 to 8.02 um in place of 19.26 to 7.38 um) give the drive devices less area,
- the drawn wiring slows the edges at the sampling gates, so the same offset of the sampling latch becomes more time.

The next step is to rerun a seed set on the schematic with the new widths, which separates the two, then to enlarge the devices whose mismatch dominates.

The clean-clone CI run of the drawn TDC's extraction confirms the miss over the full row: 9 of the 60 samples have one missing code, samples 4, 8 and 19 at each of tt, ss and ff, while every nominal run has none (steps 8.26 to 15.85 ps over the samples). Since the same three seeds fail at every corner, the cause lies in how those samples' devices move the paths, not in one corner's timing.

The cause was the mismatch of the small devices in the sampling latches and of the threshold buffer, not the drive widths. The devices were resized and the drawn TDC then had no missing code in 20 samples at tt or at ss (see the TDC note on sizing for missing codes under mismatch).
