* Behavioural stand-in: eight delayed copies of ref sampled at the fb edge
.subckt zintap_tdc vdd vss ref fb ckr q0 q1 q2 q3 q4 q5 q6 q7
.model tdc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model tdc_out dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.model flop d_dff(clk_delay=150p set_delay=150p reset_delay=150p)
.model path0 d_buffer(rise_delay=100p fall_delay=100p)
.model path1 d_buffer(rise_delay=112p fall_delay=112p)
.model path2 d_buffer(rise_delay=124p fall_delay=124p)
.model path3 d_buffer(rise_delay=136p fall_delay=136p)
.model path4 d_buffer(rise_delay=148p fall_delay=148p)
.model path5 d_buffer(rise_delay=160p fall_delay=160p)
.model path6 d_buffer(rise_delay=172p fall_delay=172p)
.model path7 d_buffer(rise_delay=184p fall_delay=184p)
.model middle d_buffer(rise_delay=142p fall_delay=142p)
ain [ref fb ckr] [dref dfb dckr] tdc_in
afb dfb dfbd middle
ad0 dref r0 path0
ad1 dref r1 path1
ad2 dref r2 path2
ad3 dref r3 path3
ad4 dref r4 path4
ad5 dref r5 path5
ad6 dref r6 path6
ad7 dref r7 path7
as0 r0 dfbd null null s0 null flop
as1 r1 dfbd null null s1 null flop
as2 r2 dfbd null null s2 null flop
as3 r3 dfbd null null s3 null flop
as4 r4 dfbd null null s4 null flop
as5 r5 dfbd null null s5 null flop
as6 r6 dfbd null null s6 null flop
as7 r7 dfbd null null s7 null flop
ar0 s0 dckr null null t0 null flop
ar1 s1 dckr null null t1 null flop
ar2 s2 dckr null null t2 null flop
ar3 s3 dckr null null t3 null flop
ar4 s4 dckr null null t4 null flop
ar5 s5 dckr null null t5 null flop
ar6 s6 dckr null null t6 null flop
ar7 s7 dckr null null t7 null flop
aout [t0 t1 t2 t3 t4 t5 t6 t7] [q0 q1 q2 q3 q4 q5 q6 q7] tdc_out
.ends zintap_tdc
