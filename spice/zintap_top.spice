* Zintap top level: leaf blocks, reference buffer and restart retiming
.subckt zintap_top vdd vss ref_in clk_out
+ band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 trk0 trk1 trk2 trk3
+ p0 p1 p2 div_rst bias_en dco_en out_en
+ ref ckr fb q0 q1 q2 q3 q4 q5 q6 q7 up dn lead

* REFERENCE BUFFER
xrefin ref_in vss vss vdd vdd ref_b sky130_fd_sc_hd__clkinv_2 $ small load on the reference pad
xrefdrv ref_b vss vss vdd vdd ref sky130_fd_sc_hd__clkinv_4 $ drives 8 TDC paths, PFD and restart flop
xckrdrv ref_b vss vss vdd vdd ckr sky130_fd_sc_hd__clkbuf_4 $ logic and retiming clock, 16 flops
cw_ref_b ref_b vss 3f
cw_ref ref vss 12f
cw_ckr ckr vss 25f

* RESTART RETIMING
* The release lands on a reference edge so that the divider and the PFD start in step.
xrst ref div_rst vss vss vdd vdd rst_rt sky130_fd_sc_hd__dfxtp_1 $ kit flop, timing not critical
cw_rst_rt rst_rt vss 4f

* OSCILLATOR PATH
xbias vdd vss bias_en iref zintap_bias
xdco vdd vss dco_en iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5
+ trk0 trk1 trk2 trk3 dco_out zintap_dco
xdiv vdd vss dco_out p0 p1 p2 rst_rt fb zintap_divider
xout vdd vss out_en dco_out clk_out zintap_outbuf
cw_iref iref vss 20f
cw_dco_out dco_out vss 8f
cw_fb fb vss 15f

* DETECTORS
xtdc vdd vss ref fb ckr q0 q1 q2 q3 q4 q5 q6 q7 zintap_tdc
xpfd vdd vss ref_pfd fb_pfd ckr up dn lead zintap_bbpfd

* PFD CLEAR
* While the divider is held, both PFD inputs take the reference, so that every reference edge,
* the releasing one included, sets and clears both flops. The reference passes a matched mux.
xpfd_fb fb ref rst_rt vss vss vdd vdd fb_pfd sky130_fd_sc_hd__mux2_1 $ smallest mux
xpfd_ref ref vss vss vss vss vdd vdd ref_pfd sky130_fd_sc_hd__mux2_1 $ matches the fb mux
cw_fb_pfd fb_pfd vss 2f
cw_ref_pfd ref_pfd vss 2f
.ends zintap_top
