# DCO did not start in the loop deck

The DCO stayed silent in the loop bench's preset run and would have in the loop, where the logic raises `dco_en` after reset. The enable only gated the DAC currents, so a disabled ring had no defined state. ngspice solved the operating point at the ring's balanced point, and the ring stayed there when its current came on. The DCO bench had not shown it, because it starts the ring with an `.ic` on `ring1`.

Fix: an NMOS holds `ring1` low while `en` is low. On enable the ring starts from a defined, unbalanced state within one stage delay. The device is off in operation and adds about 0.5 fF to `ring1`.

Run that showed it: `CORNER=tt bash bench/loop/run.sh` (band scan found no edge on `dco_out`).
