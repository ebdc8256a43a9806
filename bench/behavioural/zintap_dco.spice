* Behavioural stand-in: phase integrator with a linear code-to-frequency law
* The law is f = f0 + band_step*band + fine_step*(fine + trk/16), with typical values.
.subckt zintap_dco vdd vss en iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5
+ trk0 trk1 trk2 trk3 out
.param f0=370e6 band_step=47e6 fine_step=0.95e6 edge=12
rload vdd iref 10k

* CODE DECODE
bband band vss v = u(v(band0,vss)-{vdd/2}) + 2*u(v(band1,vss)-{vdd/2})
+ + 4*u(v(band2,vss)-{vdd/2}) + 8*u(v(band3,vss)-{vdd/2})
bfine fine vss v = u(v(fine0,vss)-{vdd/2}) + 2*u(v(fine1,vss)-{vdd/2}) + 4*u(v(fine2,vss)-{vdd/2})
+ + 8*u(v(fine3,vss)-{vdd/2}) + 16*u(v(fine4,vss)-{vdd/2}) + 32*u(v(fine5,vss)-{vdd/2})
+ + 0.0625*u(v(trk0,vss)-{vdd/2}) + 0.125*u(v(trk1,vss)-{vdd/2}) + 0.25*u(v(trk2,vss)-{vdd/2}) + 0.5*u(v(trk3,vss)-{vdd/2})

* PHASE IN CYCLES
* The phase starts at zero from the operating point, where time is zero.
bfreq vss phase i = u(time - 1e-15) * u(v(en,vss)-{vdd/2}) * (f0 + band_step*v(band) + fine_step*v(fine))
cphase phase vss 1
* DC path for the operating point; its leak is 1e-18 of the frequency current
rphase phase vss 1e12

* SQUARE WAVE OUT
bout out vss v = {vdd/2} * (1 + tanh(edge * sin(6.283185307179586 * v(phase))))
.ends zintap_dco
