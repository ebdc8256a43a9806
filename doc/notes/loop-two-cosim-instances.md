# Two d_cosim instances in one deck crash ngspice

The first stand-in loop had the divider as a small Verilog counter in a second d_cosim instance, beside the logic. ngspice printed "Duplicate value 1 in cm_irreversible()" and ended with a segmentation fault at the start of the transient. Both libraries carry their own Verilator runtime.

Fix: the divider stand-in is built from XSPICE's `d_fdiv`, fixed at 15, with its input gated by `rst`. The transistor loop has a single d_cosim instance, the logic.

Run that showed it: `make loop-behavioural` (first pass).
