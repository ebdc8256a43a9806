# Order of the enables on a disable

bias_en, dco_en and out_en fell on the same ckr edge when CTRL.enable was cleared. The DCO's output stage forces its output low as dco_en falls, so a clk_out pulse in progress was cut short, and the output buffer's enable flops, clocked by the DCO, never saw out_en fall (Design review, Review of the repairs, N4).

The sequencer now holds bias_en and dco_en for two ckr cycles after the edge on which out_en falls. A counter is loaded with 2 in every state but RESET and counts down in RESET. An asynchronous reset still clears all three at once.

The case enable_order disables a locked loop and then enables it again. Before the change dco_en and bias_en fell 0 cycles after out_en, and now exactly 2. On the enable out_en rises 5 cycles after dco_en and bias_en, at the release of the divider into tracking.

Run: `bash bench/logic/run.sh` (RTL, bench plant, no corner), case enable_order. The 0-cycle figure is from a copy of the logic that loads the counter with 0.
