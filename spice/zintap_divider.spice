* Multi-modulus divider, N = 8 + 4*p2 + 2*p1 + p0

.subckt zintap_divider vdd vss in p0 p1 p2 rst out

* INPUT CLOCK BUFFER
xin_n clk_b in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 3 fF on the DCO
xin_p clk_b in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 fF on the DCO
xclk_n clk clk_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives twelve clock gates
xclk_p clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives twelve clock gates
cw_in in vss 1f
cw_clk_b clk_b vss 1f
cw_clk clk vss 4f

* RESET
* The reset holds the state that follows an output pulse, so the first period after the
* release is N. The count flops are low, the swallow flops hold p1 and p2, and the first
* cell's swallow flop holds !p0.
xrst_n rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control
xrst_p rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control
cw_rst_b rst_b vss 2f

* FIRST CELL, TSPC COUNT FLOP
* x = !(a_qn & b_qn & rst_b) while clk is low
xa1_pc a_x clk a_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beside x, against charge sharing
xa1_p1 a_m a_qn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges x in half a period
xa1_p2 a_m b_qn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges x in half a period
xa1_p3 a_m rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset path, not timed
xa1_n1 a_x a_qn a_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xa1_n2 a_s1 b_qn a_s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xa1_n3 a_s2 rst_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xa2_p a_y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, half a period
xa2_n1 a_y a_x a_t vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast evaluate
xa2_n2 a_t clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast evaluate
xa3_p a_qn a_y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives count inverter and loop
xa3_n1 a_qn clk a_u vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches pull-up
xa3_n2 a_u a_y vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches pull-up
cw_a_x a_x vss 0.5f
cw_a_y a_y vss 0.5f
cw_a_qn a_qn vss 1.5f

xq0_n q0 a_qn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one stage and two flops
xq0_p q0 a_qn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one stage and two flops
cw_q0 q0 vss 3f

* SWALLOW FLOP INPUT
* q0_swallow is q0 forced high in reset, so that the swallow flop reads !p0 on every clock.
xq0s_p1 q0_swallow a_qn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same rise as q0
xq0s_p2 q0_swallow rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset only
xq0s_n1 q0_swallow a_qn q0s_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, fall as q0
xq0s_n2 q0s_s rst_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, fall as q0
cw_q0_swallow q0_swallow vss 1f

* FIRST CELL, TSPC SWALLOW FLOP
* x = !(q0_swallow & enable0) while clk is low
xb1_pc b_x clk b_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beside x, against charge sharing
xb1_p1 b_m q0_swallow vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges x in half a period
xb1_p2 b_m enable0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow input, settled early
xb1_n1 b_x q0_swallow b_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series
xb1_n2 b_s1 enable0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series
xb2_p b_y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, half a period
xb2_n1 b_y b_x b_t vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast evaluate
xb2_n2 b_t clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast evaluate
xb3_p b_qn b_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one stage only
xb3_n1 b_qn clk b_u vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one stage only
xb3_n2 b_u b_y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one stage only
cw_b_x b_x vss 0.5f
cw_b_y b_y vss 0.5f
cw_b_qn b_qn vss 1f

* OUTPUT RETIMING FLOP, TSPC
* x = !(q0 & mod0) while clk is low
xr1_pc r_x clk r_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beside x, against charge sharing
xr1_p1 r_m q0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges x in half a period
xr1_p2 r_m mod0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow input, settled early
xr1_n1 r_x q0 r_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series
xr1_n2 r_s1 mod0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series
xr2_p r_y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, half a period
xr2_n1 r_y r_x r_t vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast evaluate
xr2_n2 r_t clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast evaluate
xr3_p r_qn r_y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the feedback edge
xr3_n1 r_qn clk r_u vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the feedback edge
xr3_n2 r_u r_y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the feedback edge
cw_r_x r_x vss 0.5f
cw_r_y r_y vss 0.5f
cw_r_qn r_qn vss 1f

* SECOND CELL, STATIC
xc1_count q0 count1_d rst_b vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtn_1 $ clocked by the falling first cell
xc1_swallow q0 swallow1_d clear1_b set1_b vss vss vdd vdd s1 s1_b sky130_fd_sc_hd__dfbbn_1 $ loads p1 in reset
xc1_set rst p1 vss vss vdd vdd set1_b sky130_fd_sc_hd__nand2_1 $ static in reset
xc1_clear p1 rst vss vss vdd vdd clear1_b sky130_fd_sc_hd__nand2b_1 $ static in reset
xc1_nor q1 s1 vss vss vdd vdd count1_d sky130_fd_sc_hd__nor2_1 $ off the fast path
xc1_and q1 p1 q2 vss vss vdd vdd swallow1_d sky130_fd_sc_hd__and3_1 $ off the fast path
cw_q1 q1 vss 3f
cw_s1 s1 vss 1f

* THIRD CELL, STATIC
xc2_count q1 count2_d rst_b vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtn_1 $ clocked by the falling second cell
xc2_swallow q1 swallow2_d clear2_b set2_b vss vss vdd vdd s2 s2_b sky130_fd_sc_hd__dfbbn_1 $ loads p2 in reset
xc2_set rst p2 vss vss vdd vdd set2_b sky130_fd_sc_hd__nand2_1 $ static in reset
xc2_clear p2 rst vss vss vdd vdd clear2_b sky130_fd_sc_hd__nand2b_1 $ static in reset
xc2_nor q2 s2 vss vss vdd vdd count2_d sky130_fd_sc_hd__nor2_1 $ off the fast path
xc2_and q2 p2 vss vss vdd vdd swallow2_d sky130_fd_sc_hd__and2_1 $ off the fast path
cw_q2 q2 vss 3f
cw_s2 s2 vss 1f

* MODULUS BACK TO THE FIRST CELL
xmod q1 q2 vss vss vdd vdd mod0 sky130_fd_sc_hd__and2_1 $ two input periods to settle
xenable mod0 rst p0 vss vss vdd vdd enable0 sky130_fd_sc_hd__o21a_1 $ p0 in reset, two input periods to settle
cw_mod0 mod0 vss 2f
cw_enable0 enable0 vss 1f

* OUTPUT
* out = !(r_qn | rst), then two inverters
xon_p1 on_m rst vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xon_p2 out_d r_qn on_m vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series
xon_n1 out_d r_qn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ falling edge not timed
xon_n2 out_d rst vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ reset only
xo1_n out_b out_d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper of three
xo1_p out_b out_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of three
xo2_n out out_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 30 fF of fb loads
xo2_p out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 30 fF of fb loads
cw_out_d out_d vss 1f
cw_out_b out_b vss 1f
cw_out out vss 5f

.ends zintap_divider
