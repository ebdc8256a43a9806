# BB-PFD: cleared with the divider's restart

While the divider is held in restart its output stays low, so each reference edge sets the PFD's up flop and nothing resets it. At the release up is already set, the first feedback edge is paired with a reference edge that came before the release, and the arbiter reads the reference first. A DCO that is fast by less than about a period over the count reads as slow until the phase slips by a whole cycle. The design review (Review of the first loop, L9) found that the band search then reads the reference first unless the DCO is 1.8% fast (N = 15) or 2.6% fast (N = 10).

## Clear

The block ports stay as they are. The top level places two `mux2_1` cells in front of the PFD, selected by the retimed restart `rst_rt`:

| Instance | A0 | A1 | S | Output |
|---|---|---|---|---|
| xpfd_fb | fb | ref | rst_rt | fb_pfd |
| xpfd_ref | ref | vss | vss | ref_pfd |

While rst_rt is high both PFD inputs take the reference, so every reference edge sets both flops together and the PFD's own reset clears them. The reference edge that releases the divider is one of them, because rst_rt falls a clock-to-output after it. The second mux only matches the delay of the first on the reference side, so the PFD's zero moves by the mismatch of two equal cells and not by a whole cell delay.

## What the logic must expect

- div_rst is held for at least two reference cycles. If fb happens to be high at the reference edge that starts the restart, that edge leaves up set, and only the next one clears it.
- up, dn and lead mean nothing while the divider is held. lead then comes from two equal edges and can take either value.
- The first valid comparison is the first feedback edge against the first reference edge after the release, read on the ckr edge that follows it.
- The first feedback edge comes N DCO periods after the release, which itself follows the reference edge by the restart flop's clock-to-output. With the DCO's phase at the release, that gives an error of up to about one DCO period at the first comparison, and the frequency error has to build past it. Over the band search's 32 cycles an error of about 0.3% is enough at 750 MHz.

## Check

`bench/bbpfd/restart.sh` holds the real top level, divider and BB-PFD, with the bias, TDC and output buffer as behavioural stand-ins and the DCO as an exact clock behind kit drivers. The divider is held for two reference cycles and released on the third, with N = 15 and the feedback period 1% short (fast) or 1% long (slow). It prints, for each cycle after the release, the feedback edge minus its reference edge and the retimed up, dn and lead half a ckr cycle later. At tt on the schematic (`CORNER=tt bash bench/bbpfd/restart.sh`):

| Case | e at cycles 1 to 7 (ps) | lead at cycles 1 to 7 |
|---|---|---|
| fast | -668, -868, -1067, -1268, -1468, -1667, -1868 | 0 0 0 0 0 0 0 |
| slow | -334, -135, 65, 266, 466, 665, 865 | 0 0 1 1 1 1 1 |

lead follows the sign of the error from the first cycle in both cases. With the first cut's top level and divider (`TOP=` and `SPICE=` pointing at copies of them, fast case only) the first feedback edge came 8 DCO periods after the release, about 9.9 ns before its reference edge, and lead read 1 (reference first) at all seven cycles, with up still high at the first.

The check is run by hand and is not a signoff bench. The slow case took about 9.5 min of CPU and each fast case 1.5 to 4 min on a loaded host.
