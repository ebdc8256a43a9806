* Behavioural stand-in: gated buffer, 150 ps delay, strong edges into the load
.subckt zintap_outbuf vdd vss en in out
.model ob_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model ob_out dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
.model gate d_and(rise_delay=150p fall_delay=150p)
ain [in en] [din den] ob_in
agate [din den] dout gate
aout [dout] [out] ob_out
.ends zintap_outbuf
