* Bang-bang phase-frequency detector

.subckt zintap_bbpfd vdd vss ref fb ckr up dn lead

* TRI-STATE PFD
xup ref vdd reset_b vss vss vdd vdd up_raw sky130_fd_sc_hd__dfrtp_1 $ ref edge sets up
xdn fb vdd reset_b vss vss vdd vdd dn_raw sky130_fd_sc_hd__dfrtp_1 $ fb edge sets dn
cw_ref ref vss 1f
cw_fb fb vss 1f
cw_up_raw up_raw vss 2f
cw_dn_raw dn_raw vss 2f

* RESET PATH
* The delay cell keeps both outputs high for a full swing before the reset, so that the
* detector has no dead zone ("Design and Analysis of All Digital PLL for Multi-Frequency
* Generator", section 6.3).
xboth up_raw dn_raw vss vss vdd vdd both_b sky130_fd_sc_hd__nand2_1 $ both set
xreset_delay both_b vss vss vdd vdd reset_b sky130_fd_sc_hd__dlygate4sd1_1 $ reset pulse width
cw_both_b both_b vss 1f
cw_reset_b reset_b vss 3f

* ARBITER
* Cross-coupled NAND pair on the matched outputs of the two PFD flops, with identical pins
* and loads on both sides, so that its offset stays within a few ps.
xarb_ref up_raw fb_won_b vss vss vdd vdd ref_won_b sky130_fd_sc_hd__nand2_1 $ symmetric mutex half
xarb_fb dn_raw ref_won_b vss vss vdd vdd fb_won_b sky130_fd_sc_hd__nand2_1 $ symmetric mutex half
xarb_ref_out ref_won_b vss vss vdd vdd ref_won sky130_fd_sc_hd__inv_1 $ isolates the capture flop
xarb_fb_out fb_won_b vss vss vdd vdd fb_won sky130_fd_sc_hd__inv_1 $ matching load
cw_ref_won_b ref_won_b vss 1f
cw_fb_won_b fb_won_b vss 1f

* Capture on the falling reset, before the PFD outputs and the arbiter clear
xcapture reset_b ref_won vdd vss vss vdd vdd lead_raw sky130_fd_sc_hd__dfrtn_1 $ holds the sign for ckr
cw_lead_raw lead_raw vss 1f

* RETIMING ON CKR
xretime_up ckr up_raw vss vss vdd vdd up sky130_fd_sc_hd__dfxtp_1 $ logic input
xretime_dn ckr dn_raw vss vss vdd vdd dn sky130_fd_sc_hd__dfxtp_1 $ logic input
xretime_lead ckr lead_raw vss vss vdd vdd lead sky130_fd_sc_hd__dfxtp_1 $ logic input
cw_ckr ckr vss 3f
cw_up up vss 3f
cw_dn dn vss 3f
cw_lead lead vss 3f

.ends zintap_bbpfd
