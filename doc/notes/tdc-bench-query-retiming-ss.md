# TDC bench: short queries misread decisions near a threshold at ss

The threshold search that read the retimed q at 5.5 ns, with the ref pulse cut to 1.9 ns so that ckr rose near 2.9 ns, placed thresholds of the drawn TDC at ss up to 0.4 ps late. The search on the sampling latches gives path 7 at +37.68 ps against +38.09 ps (ss nominal, extraction).

Single queries around path 7 on the ss extraction show the cause. The sampling clock rises at 1.50 ns, and within 0.3 ps of the threshold the sampling latch takes until 2.3 to 2.6 ns to settle. ckr rises at 2.98 ns, before the slave output h has followed, so the retiming flop takes the old state.

| fb at the source | latch output y at 5.5 ns | last crossing of y | h at the ckr edge | q at 5.5 ns |
|---|---|---|---|---|
| +50.40 ps | high | 2.60 ns | 0.06 V | low |
| +50.50 ps | high | 2.30 ns | 1.44 V | low |
| +50.60 ps | high | 2.18 ns | 1.65 V | high |
| +50.70 ps | high | 2.10 ns | 1.67 V | high |

In the loop ckr rises 10 ns after the reference, and the latch has settled long before. The decision that counts is therefore the sampling latch's. The search now takes every decision from the sampling latches and reads q through the retiming flops only in its first query, where ckr comes 10 ns after ref.

Run: single queries of the former search deck, fb source delay stepped by 0.1 ps and read by hand, on the ss extraction and header of `signoff sim signoff/zintap.toml tdc --corner ss`. The thresholds come from `python3 bench/tdc/search.py` on the same files against those of the sign-off run with the former bench.
