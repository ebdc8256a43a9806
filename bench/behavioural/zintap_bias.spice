* Behavioural stand-in: 20 uA sink while enabled
.subckt zintap_bias vdd vss en iref_dco
bsink iref_dco vss i = 20u * u(v(en, vss) - {vdd/2})
.ends zintap_bias
