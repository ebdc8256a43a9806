# Pull-in after the band search

With the band search ending at fine 32, acquisition at N = 15 took about 1,600 cycles. The target was 22 fine LSB above the search code. While the integrator slewed, the phase slipped by whole reference periods, and the tri-state PFD kept the last slipped cycle, so after the frequency matched the loop still pulled in up to a whole period of phase and overshot the frequency several times.

The slew itself is slower than the cold-start budget assumes. Ki ×16 at Ki/Kp = 2^-6 slews 1/16 fine LSB a cycle at g = 1.0, while the 0.0075 to 0.0125 LSB a cycle at the tracking gains in Design review R2 correspond to Ki/Kp = 2^-5, half of which is left after R4.

We added a binary search of the fine code to the band search. After the four band steps and the check at fine 56, four more steps decide fine bits 5 to 2 and leave the code within about 2 LSB of the target, and the release of the divider puts the phase within a DCO period. ACQUIRE now takes 29 to 256 cycles over the plant spread of the bench, the upper end being its timeout in the plants of highest gain.

Run: `bash bench/logic/run.sh` (RTL, no corner), case ratio.to_15_relocks, trace `trace_ratio.txt`.
