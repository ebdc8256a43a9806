# DCO: frequency following the code's activity

With switched-off DAC cells, band 7 at tt ran 13.6 fine LSB fast when the fine code toggled between 31 and 32 every 10 ns, against the mean of the two held codes. Each cell's source charged its own drain towards vdd while off and dumped that charge into the starve node when it turned on. Every band, fine and tracking cell now steers its current between the starve node (`sum`) and a dump node, and never switches it off. The dump node is held by a copy of the starve diode and its enable switch, with a standing current equal to the base current, so that it sits within about 5 mV of `sum` near 750 MHz at tt.

The shift is measured at the band near 750 MHz, from the mean frequency over whole toggle periods, and is given in fine LSB. The attempts, all at tt on band 7 with the committed bias, from a copy of the DCO bench's deck with the divider replaced by a kit inverter:

| Cell switches and drivers | 31/32 toggle (fine LSB) |
|---|---|
| Switched-off cells (first landing) | +13.6 |
| NMOS switch pair, inverter chain (code_b, then code) | +0.23 |
| NMOS switch pair, both gates from equal-delay paths (pass gate and inverter) | +0.13 (+0.17 with an 8 ps step) |
| PMOS switch pair in saturation, equal-delay paths, slow rise on the last inverters | +0.098 |
| Same, codes from ideal 50 ps edges instead of kit buffers | -0.065 |
| Pass gates twice minimum (0.84 um), codes from kit buffers | +0.015 (ss -0.021, ff +0.002) |

- The NMOS switches sit in deep triode with their source on `sum`, so at every edge their channel charge splits between `sum` and the cell's drain. The split differed between turn-on and turn-off, and the current through the starve diode rose by 0.041 uA (0.14 LSB) while toggling, which matches the frequency shift. The saturated PMOS switches keep their channel charge on the cell's side.
- The remainder is timing. The 31/32 toggle moves 63 units at each edge (five cells one way, the MSB the other), so a difference of 32 ps between the delays of rising and falling code edges shifts the mean by 0.1 LSB. The kit buffers that drive the codes in the testbench add about +0.16 LSB of it, and the cells themselves about -0.07.
- The tracking-LSB toggle moves a single eighth unit and stays below 0.01 LSB in every cut.
- The committed cells make the path through the pass gate a little faster than the inverter path. That shortens each cell's on-time by about as much as the kit buffers lengthen it. The DCO bench, whose code-activity deck drives the codes through the same kit buffers, read 0.077 (tt), 0.003 (ss) and 0.109 (ff) before this change.
- The figure therefore depends on what drives the code lines. In the chip that is the logic's output cells, and a skew of theirs that differs from the kit buffer's by 30 ps moves the 31/32 toggle by about 0.1 LSB.

Figures from the schematic, in a copy of the DCO bench's code-activity deck (`bash bench/dco/run.sh`, deck dco_codes.cir) with 200 ns runs and the window from 40 ns to the end, except the last row, which is read from 40 to 100 ns.
