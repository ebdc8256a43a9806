* Behavioural stand-in: XSPICE frequency divider fixed at 15, held low by rst
* A second d_cosim instance beside the logic crashes ngspice, so the stand-in
* uses d_fdiv and ignores p0..p2. Its first edge after rst follows the 7th input edge,
* one edge earlier than the transistor divider, and never on the release itself.
.subckt zintap_divider vdd vss in p0 p1 p2 rst out
.model div_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model div_out dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.model gate_in d_and(rise_delay=1p fall_delay=1p)
.model hold d_inverter(rise_delay=1p fall_delay=1p)
.model count d_fdiv(div_factor=15 high_cycles=7 i_count=8 rise_delay=250p fall_delay=250p)
ain [in rst] [din drst] div_in
ahold drst run hold
agate [din run] dgated gate_in
acount dgated dcount count
aheld [dcount run] dout gate_in
aout [dout] [out] div_out
.ends zintap_divider
