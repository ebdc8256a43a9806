# Bias start-up held the threshold reference in a false state

The first cut of zintap_bias settled at 53 uA instead of 19 uA at -40, -25 and 5 °C in a DC temperature sweep at tt (schematic, `.dc temp -40 125 15` on the block with a 4/1 pfet_01v8 diode load). In that state the start-up device of the threshold reference sank its current from the PMOS diode gate straight to vss, so none of it reached xr2. The sensed node x stayed near 0.41 V, the sense device could not overcome its pull-up, and the injector stayed on while the PMOS mirror fed the output.

The injectors now return their current into the node that they sense (xs3 from pg into ng, xs6 from z into x through xr2). Any start current then raises the sensed gate and turns the start-up off. The same sweep gives a single solution from -40 to 125 °C.
