.subckt zintap_bias vdd vss en iref_dco

* ENABLE
xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static signal
xnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static signal

* BETA MULTIPLIER
xn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ unit diode, long against drain swing
xn2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6 $ four units sets ratio K
xr1 rs vss vss sky130_fd_pr__res_high_po_0p35 l=19.9 $ sets PTAT current, 3 uA
xp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ lvt for headroom, long against supply
xp2 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ matches xp1
cw_pg pg vss 2f

* THRESHOLD REFERENCE
xn5 y x vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6 $ low density, falling Vgs
xn6 z y x vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ follower, lvt and wide for headroom
xcy vss y vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ gate capacitor, dominant pole at y
xr2 x vss vss sky130_fd_pr__res_high_po_0p35 l=49.5 $ Vgs over R, 11.5 uA
xp5 z z vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ same unit as xp1
xp6 y z vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ matches xp5
cw_z z vss 2f

* SUM AND CASCODED OUTPUT
xpa ns pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.6 l=4 nf=2 ad=1.91 as=1.91 pd=13.8 ps=13.8 $ PTAT share sets the slope
xpb ns z vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=4 nf=3 ad=3.77 as=3.77 pd=26.6 ps=26.6 $ falling share sets the slope
xno1 nb ns vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=12 ad=17.4 as=17.4 pd=127 ps=127 $ low Vdsat for output swing
xnc1 ns nc nb vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=4.35 as=4.35 pd=31.7 ps=31.7 $ cascode, matches xnc2
xno2 no ns vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=12 ad=17.4 as=17.4 pd=127 ps=127 $ matches xno1, 1:1
xnc2 iref_dco nc no vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=4.35 as=4.35 pd=31.7 ps=31.7 $ cascode, raises output resistance
xpc nc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ one PTAT unit
xncb nc nc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ sets cascode gate
cw_ns ns vss 3f
cw_iref iref_dco vss 10f

* START-UP
xs1 su ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ senses ng, same as xn1
xs2 su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, sub-uA
xs3 pg su ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ start current into the diode
xs4 sv x vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ senses x, quarter of xn5
xs5 sv enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, sub-uA
xs6 z sv x vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ start current through xr2

* POWER-DOWN
xd1 pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, off when enabled
xd2 z en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, off when enabled
xd3 ng enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, off when enabled
xd4 x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, off when enabled
xd5 y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, off when enabled
xd6 ns enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ releases iref_dco
xd7 su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ start-up off when disabled
xd8 sv enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ start-up off when disabled
xdc nc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch, off when enabled
.ends zintap_bias
