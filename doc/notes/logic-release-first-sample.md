# First sample after a divider release

After a release the lock detector counted the third sample, whose phase comes from the release and not from the loop. When the first feedback edge came one DCO period early (1.33 ns at 750 MHz) and the later edges 50 ps late, that sample overflowed, and with the 7 overflows that the low gear needs to pull 50 ps into the TDC range at ff it made the 8 of 16 that declare a loss (Design review, Review of the repairs, N2). The bench plant now places the first edge apart from the later ones, and the cases release_early_* preset the loop in tracking at the gain that the LMS aims at, with the fine and TDC steps near 750 MHz of the corners' fits (28.6 ps and 12.2 ps at tt, 30.5 ps and 15.4 ps at ss, 50.8 ps and 9.9 ps at ff, fine step as phase a cycle).

| Case | Before | Skip of 3 | Skip of 3, high gear and loss at 12 before the first lock |
|---|---|---|---|
| ff, 50 ps late, 3 tracking bits | loss, lock 60 cycles after release | 29 | 34 |
| ff, 50 ps late, 4 tracking bits | not run | loss, no lock in 60 cycles | 34 |
| ff, 60 ps late, 3 tracking bits | not run | loss, no lock in 60 cycles | 36 |
| tt and ss, 50 ps either way | 26 to 30 | 26 to 30 | 26 to 30 |

We first made the fix the review gives: the sequencer's blanking counter starts at 3, the filter ignores the first two samples as before, and the lock detector also ignores the third. A sweep of the late step over 40 to 60 ps at ff then still missed from 56 ps with 3 tracking bits and from 50 ps with 4. The low gear needs 7 or 8 overflowing samples to bring 50 ps inside ±35 ps, so the count lands on the high gear's entry (8 overflows in a row) and on the loss (8 of 16) by one sample, and which side it falls on depends on the sigma-delta's pattern. Raising the loss to 10 or 12 of 16 alone did not help, because the high gear still started at the eighth overflow, when the phase was about to come in, and its 4 and 16 times larger gains threw the phase past the other end of the range. A middle gear after 4 overflows in a row still missed 60 ps late and 52 ps early, and with 3 tracking bits it lost the cold start spread.n10_tdc7_dco1.35.

In tracking before the first lock the high gear now waits for 12 overflows in a row and a loss needs 12 of 16. Once locked, and in acquisition, the rules stay at 8, so the loss of lock and the relock cases are unchanged (118 to 278 cycles, as before). Every step from 40 to 60 ps either way at all three corners then locks within the bench's 48 cycles of the release with 3 and with 4 tracking bits, the listed cases in 26 to 37 cycles, and the cold starts are unchanged (slowest 18.16 µs with 3 bits, 18.62 µs with 4).

Run: `bash bench/logic/run.sh` (RTL, bench plant, no corner), cases release_early_*. The sweep, and the 4-bit runs made before the tree took four tracking bits, ran on a copy with TRK_BITS set to 4 and a 4-bit cosim shell.
