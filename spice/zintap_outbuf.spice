.subckt zintap_outbuf vdd vss en in out

* ENABLE SYNCHRONISER
* en reaches the gate only while in is low, so a pulse is never cut short. Two flops on the
* falling edge of in resolve the asynchronous en, and the hold latch closes as in rises.
xclk_p in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.26 ps=3.26 $ two flop clocks and the latch in 50 ps
xclk_n in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two flop clocks and the latch in 50 ps
xsync1 in_b en clear_b vss vss vdd vdd en_sync1 sky130_fd_sc_hd__dfrtp_1 $ smallest flop, en is slow
xsync2 in_b en_sync1 clear_b vss vss vdd vdd en_sync2 sky130_fd_sc_hd__dfrtp_2 $ fastest clearable flop into the latch, sets the gate margin
cw_in_b in_b vss 2f
cw_en_sync1 en_sync1 vss 1f
cw_en_sync2 en_sync2 vss 1f

* STOP DETECTOR
* The flops see no clock while the DCO is stopped, so they would keep a stale enable and pass the
* first cycles after a restart. When in has stayed low for 3 to 8 ns (ff to ss), idle crosses the
* inverter's threshold and clears both flops. Settled, the DCO's lowest band keeps in low for up to
* 1.2 ns a cycle at ff and -40 C and 1.8 ns at ss and 125 C, and the DCO stops for at least one
* reference cycle (20 ns).
xidle_n idle in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ empties idle within a high phase
xidle_p idle in idle_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ charges only while in is low
xidle_src idle_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1.4 uA at tt, sets the clear time
xidle_cap vss idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ MOS capacitor, about 8 fF
xclear_n clear_b idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two reset pins
xclear_p clear_b idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two reset pins
cw_idle idle vss 0.5f
cw_clear_b clear_b vss 1f

* HOLD LATCH
* Transistors of our own, because the kit latch took 360 ps from D to Q at ss and -40 C, and
* with the flop that left en_gate moving as in rose.
xhold_n en_sync2 in_b hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass gate, one inverter load
xhold_p en_sync2 in hold vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pass gate, one inverter load
xhold_b_n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives the output inverter and keeper
xhold_b_p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the output inverter and keeper
xkeep_p1 keep_p hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xkeep_p2 hold in_b keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper on while in is high
xkeep_n2 hold in keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper on while in is high
xkeep_n1 keep_n hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xgate_n en_gate hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the gate pair
xgate_p en_gate hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.26 ps=3.26 $ drives the gate pair
cw_hold hold vss 0.5f
cw_hold_b hold_b vss 0.5f
cw_en_gate en_gate vss 1f

* GATED INPUT STAGE
xp1a n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small load on the DCO
xp1b n1 en_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xp1a
xn1a n1 in n1s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, wider than PMOS
xn1b n1s en_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xn1a
cw_n1 n1 vss 1f

* TAPER
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ fanout about 3
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ fanout about 3
cw_n2 n2 vss 1f
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=4 ad=4.06 as=4.06 pd=30.32 ps=30.32 $ fanout about 3.3
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ fanout about 3.3
cw_n3 n3 vss 2f

* OUTPUT DRIVER
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96 $ about 75 ohm into 0.5 pF
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ about 75 ohm into 0.5 pF
cw_out out vss 5f
.ends zintap_outbuf
