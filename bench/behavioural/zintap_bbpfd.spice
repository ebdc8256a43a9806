* Behavioural stand-in: tri-state PFD, arbiter and retiming in XSPICE gates
.subckt zintap_bbpfd vdd vss ref fb ckr up dn lead
.model pfd_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model pfd_out dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.model flop d_dff(clk_delay=150p set_delay=150p reset_delay=150p)
.model reset_and d_and(rise_delay=150p fall_delay=50p)
.model high d_pullup
ain [ref fb ckr] [dref dfb dckr] pfd_in
atie one high
aup one dref null clear upq null flop
adn one dfb null clear dnq null flop
aclr [upq dnq] clear reset_and
aarb dref dfb null null leadq null flop
artu upq dckr null null upr null flop
artd dnq dckr null null dnr null flop
artl leadq dckr null null leadr null flop
aout [upr dnr leadr] [up dn lead] pfd_out
.ends zintap_bbpfd
