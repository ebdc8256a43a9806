# Power of the logic

`bench/loop/logic_power.sh RUN_DIR` gives the logic's share of the IP's power at 750 MHz. It synthesises zintap_logic with the tracking width of the cosim shell in Yosys onto the tt Liberty of sky130_fd_sc_hd (no lpflow or probe cells, as the flow), and runs OpenSTA's report_power with ckr at 20 ns. The switching comes from the loop model: a cold start at N = 15, then 200 locked cycles of the Verilated logic in a VCD. read_vcd annotates the ports. The registers of a flat netlist have no pins named after the RTL, so the script counts each register's toggles and duty in the VCD and sets them on its Q pin, and OpenSTA propagates the rest through the gates. Synthesis keeps the state machines' RTL encoding so that every register has its signal in the VCD, and the script fails if one is missing.

The model needs a DCO law. In the loop bench the script takes the one that the bench's agreement step writes from its own preset (`agreement_fit.json` in the run folder). FIT_JSON names another fit of the same corner.

| Figure | Value |
|---|---|
| cells | 4665 |
| area | 35,051 µm² |
| registers, all annotated from the VCD | 342 |
| power | 0.726 mW |
| CPU | 15 s (Yosys 12 s, OpenSTA 1.5 s) |

These are for four tracking bits and the g preset at the start of acquisition, with the straight DCO law of the loop bench's kind at tt, and for the logic before the loop filter's register stage. With three tracking bits, one revision earlier (before the high gear's wait in tracking), the same law gave 0.723 mW and the tt corner's fit 0.732 mW, with 4513 cells.

Clock pins of the registers take 0.71 mW. The netlist has no clock tree and no wire load, so the clock network's own switching is missing and the figure is low by that share. The model is rebuilt first when the RTL is newer than its binary, which adds about 90 s.

Run: `bash bench/loop/logic_power.sh RUN_DIR` (synthesised netlist, model activity, tt) on a run folder holding an `agreement_fit.json` for band 7, fine 33.0, 1.07 MHz a fine LSB and a 12.2 ps TDC step, written as the loop bench's agreement step writes it, in the tree with the DCO's four tracking bits. The 3-bit figure on the tt corner's fit came from `FIT_JSON=build/fit/tt.json` with the same script.
