.subckt zintap_tdc vdd vss ref fb ckr q0 q1 q2 q3 q4 q5 q6 q7

* INPUT BUFFERS
xr1n rbn ref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small load on the reference
xr1p rbn ref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small load on the reference
xr2n rb rbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives eight delay-stage gates
xr2p rb rbn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives eight delay-stage gates
xe1n fbn fb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the reference side
xe1p fbn fb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the reference side
xe2n fbb fbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the reference side
xe2p fbb fbn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the reference side

* FEEDBACK LOAD DUMMIES
xfbdn vss fbb vss vss sky130_fd_pr__nfet_01v8 w=81.2 l=0.3 ad=23.548 as=23.548 pd=162.98 ps=162.98 $ rest of the reference-side gate load
xfbdp vdd fbb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ seven reset pull-up gates

* PATH 0
xa0n s0 rb vss vss sky130_fd_pr__nfet_01v8 w=16.12 l=0.3 ad=4.6748 as=4.6748 pd=32.82 ps=32.82 $ strongest drive, shortest delay
xa0p s0 rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset only, 10 ns available
xc0 vss s0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load gate, large for matching
xb0n d0 s0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, threshold matches at slow input
xb0p d0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.65 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for matching, sets when d rises
xt0n d0 clkb x0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampling gate, transparent while fb low
xt0p d0 clk x0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for matching
xm0n xb0 x0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ decision inverter, wide for matching
xm0p xb0 x0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ decision inverter, wide for matching
xf0n y0 xb0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak feedback, long for matching
xf0p y0 xb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback, weak
xg0n y0 clk x0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closes loop while fb high, long for matching
xg0p y0 clkb x0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closes loop while fb high, long for matching
xs0n1 w0 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input, timing not critical
xs0n2 hb0 y0 w0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input, timing not critical
xs0p1 v0 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input, timing not critical
xs0p2 hb0 y0 v0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input, timing not critical
xo0n h0 hb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one flop input
xo0p h0 hb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one flop input
xk0n1 u0 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk0n2 hb0 h0 u0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk0p1 z0 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk0p2 hb0 h0 z0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xr0n1 h0 ckrb m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming master gate, not timing critical
xr0p1 h0 ckr m0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming master gate, not timing critical
xr0n2 mb0 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xr0p2 mb0 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xr0n3 mk0 ckr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr0n4 m0 mb0 mk0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr0p3 mj0 ckrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr0p4 m0 mb0 mj0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr0n5 mb0 ckr n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming slave gate
xr0p5 mb0 ckrb n0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming slave gate
xq0n q0 n0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a logic input and wire
xq0p q0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a logic input and wire
xr0n6 nk0 ckrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr0n7 n0 q0 nk0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr0p6 nj0 ckr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr0p7 n0 q0 nj0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low

* PATH 1
xa1n s1 rb vss vss sky130_fd_pr__nfet_01v8 w=14.22 l=0.3 ad=4.1238 as=4.1238 pd=29.02 ps=29.02 $ sets this path's delay
xa1p s1 rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset only, 10 ns available
xc1 vss s1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load gate, large for matching
xb1n d1 s1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, threshold matches at slow input
xb1p d1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.65 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for matching, sets when d rises
xt1n d1 clkb x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampling gate, transparent while fb low
xt1p d1 clk x1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for matching
xm1n xb1 x1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ decision inverter, wide for matching
xm1p xb1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ decision inverter, wide for matching
xf1n y1 xb1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak feedback, long for matching
xf1p y1 xb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback, weak
xg1n y1 clk x1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closes loop while fb high, long for matching
xg1p y1 clkb x1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closes loop while fb high, long for matching
xs1n1 w1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input, timing not critical
xs1n2 hb1 y1 w1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input, timing not critical
xs1p1 v1 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input, timing not critical
xs1p2 hb1 y1 v1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input, timing not critical
xo1n h1 hb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one flop input
xo1p h1 hb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one flop input
xk1n1 u1 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk1n2 hb1 h1 u1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk1p1 z1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk1p2 hb1 h1 z1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xr1n1 h1 ckrb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming master gate, not timing critical
xr1p1 h1 ckr m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming master gate, not timing critical
xr1n2 mb1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xr1p2 mb1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xr1n3 mk1 ckr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr1n4 m1 mb1 mk1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr1p3 mj1 ckrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr1p4 m1 mb1 mj1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr1n5 mb1 ckr n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming slave gate
xr1p5 mb1 ckrb n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming slave gate
xq1n q1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a logic input and wire
xq1p q1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a logic input and wire
xr1n6 nk1 ckrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr1n7 n1 q1 nk1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr1p6 nj1 ckr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr1p7 n1 q1 nj1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low

* PATH 2
xa2n s2 rb vss vss sky130_fd_pr__nfet_01v8 w=12.68 l=0.3 ad=3.6772 as=3.6772 pd=25.94 ps=25.94 $ sets this path's delay
xa2p s2 rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset only, 10 ns available
xc2 vss s2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load gate, large for matching
xb2n d2 s2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, threshold matches at slow input
xb2p d2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.65 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for matching, sets when d rises
xt2n d2 clkb x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampling gate, transparent while fb low
xt2p d2 clk x2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for matching
xm2n xb2 x2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ decision inverter, wide for matching
xm2p xb2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ decision inverter, wide for matching
xf2n y2 xb2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak feedback, long for matching
xf2p y2 xb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback, weak
xg2n y2 clk x2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closes loop while fb high, long for matching
xg2p y2 clkb x2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closes loop while fb high, long for matching
xs2n1 w2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input, timing not critical
xs2n2 hb2 y2 w2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input, timing not critical
xs2p1 v2 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input, timing not critical
xs2p2 hb2 y2 v2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input, timing not critical
xo2n h2 hb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one flop input
xo2p h2 hb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one flop input
xk2n1 u2 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk2n2 hb2 h2 u2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk2p1 z2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk2p2 hb2 h2 z2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xr2n1 h2 ckrb m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming master gate, not timing critical
xr2p1 h2 ckr m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming master gate, not timing critical
xr2n2 mb2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xr2p2 mb2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xr2n3 mk2 ckr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr2n4 m2 mb2 mk2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr2p3 mj2 ckrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr2p4 m2 mb2 mj2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr2n5 mb2 ckr n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming slave gate
xr2p5 mb2 ckrb n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming slave gate
xq2n q2 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a logic input and wire
xq2p q2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a logic input and wire
xr2n6 nk2 ckrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr2n7 n2 q2 nk2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr2p6 nj2 ckr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr2p7 n2 q2 nj2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low

* PATH 3
xa3n s3 rb vss vss sky130_fd_pr__nfet_01v8 w=11.42 l=0.3 ad=3.3118 as=3.3118 pd=23.42 ps=23.42 $ sets this path's delay
xa3p s3 rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset only, 10 ns available
xc3 vss s3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load gate, large for matching
xb3n d3 s3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, threshold matches at slow input
xb3p d3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.65 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for matching, sets when d rises
xt3n d3 clkb x3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampling gate, transparent while fb low
xt3p d3 clk x3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for matching
xm3n xb3 x3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ decision inverter, wide for matching
xm3p xb3 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ decision inverter, wide for matching
xf3n y3 xb3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak feedback, long for matching
xf3p y3 xb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback, weak
xg3n y3 clk x3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closes loop while fb high, long for matching
xg3p y3 clkb x3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closes loop while fb high, long for matching
xs3n1 w3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input, timing not critical
xs3n2 hb3 y3 w3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input, timing not critical
xs3p1 v3 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input, timing not critical
xs3p2 hb3 y3 v3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input, timing not critical
xo3n h3 hb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one flop input
xo3p h3 hb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one flop input
xk3n1 u3 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk3n2 hb3 h3 u3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk3p1 z3 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk3p2 hb3 h3 z3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xr3n1 h3 ckrb m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming master gate, not timing critical
xr3p1 h3 ckr m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming master gate, not timing critical
xr3n2 mb3 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xr3p2 mb3 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xr3n3 mk3 ckr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr3n4 m3 mb3 mk3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr3p3 mj3 ckrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr3p4 m3 mb3 mj3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr3n5 mb3 ckr n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming slave gate
xr3p5 mb3 ckrb n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming slave gate
xq3n q3 n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a logic input and wire
xq3p q3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a logic input and wire
xr3n6 nk3 ckrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr3n7 n3 q3 nk3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr3p6 nj3 ckr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr3p7 n3 q3 nj3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low

* PATH 4
xa4n s4 rb vss vss sky130_fd_pr__nfet_01v8 w=10.36 l=0.3 ad=3.0044 as=3.0044 pd=21.3 ps=21.3 $ sets this path's delay
xa4p s4 rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset only, 10 ns available
xc4 vss s4 vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load gate, large for matching
xb4n d4 s4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, threshold matches at slow input
xb4p d4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.65 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for matching, sets when d rises
xt4n d4 clkb x4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampling gate, transparent while fb low
xt4p d4 clk x4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for matching
xm4n xb4 x4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ decision inverter, wide for matching
xm4p xb4 x4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ decision inverter, wide for matching
xf4n y4 xb4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak feedback, long for matching
xf4p y4 xb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback, weak
xg4n y4 clk x4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closes loop while fb high, long for matching
xg4p y4 clkb x4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closes loop while fb high, long for matching
xs4n1 w4 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input, timing not critical
xs4n2 hb4 y4 w4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input, timing not critical
xs4p1 v4 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input, timing not critical
xs4p2 hb4 y4 v4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input, timing not critical
xo4n h4 hb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one flop input
xo4p h4 hb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one flop input
xk4n1 u4 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk4n2 hb4 h4 u4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk4p1 z4 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk4p2 hb4 h4 z4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xr4n1 h4 ckrb m4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming master gate, not timing critical
xr4p1 h4 ckr m4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming master gate, not timing critical
xr4n2 mb4 m4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xr4p2 mb4 m4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xr4n3 mk4 ckr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr4n4 m4 mb4 mk4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr4p3 mj4 ckrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr4p4 m4 mb4 mj4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr4n5 mb4 ckr n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming slave gate
xr4p5 mb4 ckrb n4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming slave gate
xq4n q4 n4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a logic input and wire
xq4p q4 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a logic input and wire
xr4n6 nk4 ckrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr4n7 n4 q4 nk4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr4p6 nj4 ckr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr4p7 n4 q4 nj4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low

* PATH 5
xa5n s5 rb vss vss sky130_fd_pr__nfet_01v8 w=9.52 l=0.3 ad=2.7608 as=2.7608 pd=19.62 ps=19.62 $ sets this path's delay
xa5p s5 rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset only, 10 ns available
xc5 vss s5 vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load gate, large for matching
xb5n d5 s5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, threshold matches at slow input
xb5p d5 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.65 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for matching, sets when d rises
xt5n d5 clkb x5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampling gate, transparent while fb low
xt5p d5 clk x5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for matching
xm5n xb5 x5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ decision inverter, wide for matching
xm5p xb5 x5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ decision inverter, wide for matching
xf5n y5 xb5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak feedback, long for matching
xf5p y5 xb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback, weak
xg5n y5 clk x5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closes loop while fb high, long for matching
xg5p y5 clkb x5 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closes loop while fb high, long for matching
xs5n1 w5 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input, timing not critical
xs5n2 hb5 y5 w5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input, timing not critical
xs5p1 v5 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input, timing not critical
xs5p2 hb5 y5 v5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input, timing not critical
xo5n h5 hb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one flop input
xo5p h5 hb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one flop input
xk5n1 u5 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk5n2 hb5 h5 u5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk5p1 z5 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk5p2 hb5 h5 z5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xr5n1 h5 ckrb m5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming master gate, not timing critical
xr5p1 h5 ckr m5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming master gate, not timing critical
xr5n2 mb5 m5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xr5p2 mb5 m5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xr5n3 mk5 ckr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr5n4 m5 mb5 mk5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr5p3 mj5 ckrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr5p4 m5 mb5 mj5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr5n5 mb5 ckr n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming slave gate
xr5p5 mb5 ckrb n5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming slave gate
xq5n q5 n5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a logic input and wire
xq5p q5 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a logic input and wire
xr5n6 nk5 ckrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr5n7 n5 q5 nk5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr5p6 nj5 ckr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr5p7 n5 q5 nj5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low

* PATH 6
xa6n s6 rb vss vss sky130_fd_pr__nfet_01v8 w=8.72 l=0.3 ad=2.5288 as=2.5288 pd=18.02 ps=18.02 $ sets this path's delay
xa6p s6 rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset only, 10 ns available
xc6 vss s6 vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load gate, large for matching
xb6n d6 s6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, threshold matches at slow input
xb6p d6 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.65 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for matching, sets when d rises
xt6n d6 clkb x6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampling gate, transparent while fb low
xt6p d6 clk x6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for matching
xm6n xb6 x6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ decision inverter, wide for matching
xm6p xb6 x6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ decision inverter, wide for matching
xf6n y6 xb6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak feedback, long for matching
xf6p y6 xb6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback, weak
xg6n y6 clk x6 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closes loop while fb high, long for matching
xg6p y6 clkb x6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closes loop while fb high, long for matching
xs6n1 w6 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input, timing not critical
xs6n2 hb6 y6 w6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input, timing not critical
xs6p1 v6 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input, timing not critical
xs6p2 hb6 y6 v6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input, timing not critical
xo6n h6 hb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one flop input
xo6p h6 hb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one flop input
xk6n1 u6 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk6n2 hb6 h6 u6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk6p1 z6 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk6p2 hb6 h6 z6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xr6n1 h6 ckrb m6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming master gate, not timing critical
xr6p1 h6 ckr m6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming master gate, not timing critical
xr6n2 mb6 m6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xr6p2 mb6 m6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xr6n3 mk6 ckr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr6n4 m6 mb6 mk6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr6p3 mj6 ckrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr6p4 m6 mb6 mj6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr6n5 mb6 ckr n6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming slave gate
xr6p5 mb6 ckrb n6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming slave gate
xq6n q6 n6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a logic input and wire
xq6p q6 n6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a logic input and wire
xr6n6 nk6 ckrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr6n7 n6 q6 nk6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr6p6 nj6 ckr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr6p7 n6 q6 nj6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low

* PATH 7
xa7n s7 rb vss vss sky130_fd_pr__nfet_01v8 w=8.02 l=0.3 ad=2.3258 as=2.3258 pd=16.62 ps=16.62 $ sets this path's delay
xa7p s7 rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset only, 10 ns available
xc7 vss s7 vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load gate, large for matching
xb7n d7 s7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, threshold matches at slow input
xb7p d7 s7 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.65 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ long for matching, sets when d rises
xt7n d7 clkb x7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampling gate, transparent while fb low
xt7p d7 clk x7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for matching
xm7n xb7 x7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ decision inverter, wide for matching
xm7p xb7 x7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ decision inverter, wide for matching
xf7n y7 xb7 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak feedback, long for matching
xf7p y7 xb7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback, weak
xg7n y7 clk x7 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closes loop while fb high, long for matching
xg7p y7 clkb x7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.45 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closes loop while fb high, long for matching
xs7n1 w7 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input, timing not critical
xs7n2 hb7 y7 w7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input, timing not critical
xs7p1 v7 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input, timing not critical
xs7p2 hb7 y7 v7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input, timing not critical
xo7n h7 hb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one flop input
xo7p h7 hb7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one flop input
xk7n1 u7 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk7n2 hb7 h7 u7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk7p1 z7 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xk7p2 hb7 h7 z7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while fb low
xr7n1 h7 ckrb m7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming master gate, not timing critical
xr7p1 h7 ckr m7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming master gate, not timing critical
xr7n2 mb7 m7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xr7p2 mb7 m7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xr7n3 mk7 ckr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr7n4 m7 mb7 mk7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr7p3 mj7 ckrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr7p4 m7 mb7 mj7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper while ckr high
xr7n5 mb7 ckr n7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming slave gate
xr7p5 mb7 ckrb n7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ retiming slave gate
xq7n q7 n7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a logic input and wire
xq7p q7 n7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a logic input and wire
xr7n6 nk7 ckrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr7n7 n7 q7 nk7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr7p6 nj7 ckr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low
xr7p7 n7 q7 nj7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while ckr low

* FEEDBACK PATH
xafn sf fbb vss vss sky130_fd_pr__nfet_01v8 w=13.4 l=0.3 ad=3.886 as=3.886 pd=27.38 ps=27.38 $ sets the feedback delay against the drawn clock wiring
xafp sf fbb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the delay paths
xcf vss sf vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same load as the delay paths
xbfn fr sf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the larger clock inverter
xbfp fr sf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the larger clock inverter
xck1n clkb fr vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the drawn clkb tree, about 95 fF
xck1p clkb fr vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives the drawn clkb tree, about 95 fF
xck2n clk clkb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the drawn clk tree, about 95 fF
xck2p clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drives the drawn clk tree, about 95 fF

* LOGIC CLOCK
xckrn ckrb ckr vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the drawn ckrb bus, about 100 fF
xckrp ckrb ckr vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the drawn ckrb bus, about 100 fF
.ends
