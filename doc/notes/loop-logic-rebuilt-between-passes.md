# Logic rebuilt between the two passes of the loop bench

An early loop bench ran a short first pass to find the first feedback edge after the release, then the closed loop with the reference moved to 50 ps ahead of it. In one stand-in run the two passes disagreed by 1.4 ns at that edge. The logic had been rebuilt between the passes, and the two builds drove different codes in the last 45 ns before the release.

Fix: the bench copies the logic library into its run folder at the start, so every ngspice run of one bench run loads the same build. The two passes were later merged into one run (see the note on run time).

Run that showed it: `make loop-behavioural`.
