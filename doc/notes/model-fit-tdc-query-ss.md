# Model fit: TDC query too short for the drawn TDC at ss

The model bench's fit failed at ss once the sign-off run simulated the extracted TDC: every threshold of the fit's own search came out at the -150 ps edge of its window, and the bench stopped with "no eight TDC thresholds inside the window".

The fit's search moves ckr to 1.2 ns after the reference and reads q at 2.6 ns, so each query is short. The drawn TDC carries its wired clock loads, and at ss its retiming flops had not yet moved q 1.1 ns after ckr, so every query read the q of the operating point.

The query now ends at 4.5 ns. On the same extraction at ss the search gives thresholds from -55.2 to +50.8 ps (step 15.1 ps, against 15.28 ps from the TDC bench) in 55 queries and 206 s of CPU.

Run: the model bench's `fit/tdc_search.cir` at ss from `signoff sim signoff/zintap.toml model --corner ss`, rerun by hand with the longer query.
