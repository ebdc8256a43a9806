.subckt zintap_dco vdd vss en iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5
+ trk0 trk1 trk2 out

* ENABLE
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static signal
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static signal

* CURRENT REFERENCE
* The bias sinks 20 uA from iref; every DAC cell mirrors this diode.
xref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, eight units of 2.5 uA
cw_iref iref vss 5f

* BASE CURRENT
xbase sum iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=22 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets band 0 frequency

* BAND DAC
xband0 band_d0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band step, binary
xband0_sw sum band0 band_d0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small drop
xband1 band_d1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band step, binary
xband1_sw sum band1 band_d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small drop
xband2 band_d2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band step, binary
xband2_sw sum band2 band_d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small drop
xband3 band_d3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band step, binary
xband3_sw sum band3 band_d3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small drop

* FINE DAC
xfine0 fine_d0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long unit, binary weighted
xfine0_sw sum fine0 fine_d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, sub-uA current
xfine1 fine_d1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long unit, binary weighted
xfine1_sw sum fine1 fine_d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, sub-uA current
xfine2 fine_d2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long unit, binary weighted
xfine2_sw sum fine2 fine_d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, sub-uA current
xfine3 fine_d3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long unit, binary weighted
xfine3_sw sum fine3 fine_d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, sub-uA current
xfine4 fine_d4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long unit, binary weighted
xfine4_sw sum fine4 fine_d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, sub-uA current
xfine5 fine_d5 iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long unit, binary weighted
xfine5_sw sum fine5 fine_d5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, sub-uA current

* TRACKING DAC
* A cell is four devices in series, each twice a fine unit long: an eighth of a fine LSB.
xtrk0_0 trk0_s1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked, longest model bin
xtrk0_1 trk0_s2 iref trk0_s1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked, longest model bin
xtrk0_2 trk0_s3 iref trk0_s2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked, longest model bin
xtrk0_3 trk_d0 iref trk0_s3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked, longest model bin
xtrk0_sw sum trk0 trk_d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, tens of nA
xtrk1_0 trk1_s1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked, longest model bin
xtrk1_1 trk1_s2 iref trk1_s1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked, longest model bin
xtrk1_2 trk1_s3 iref trk1_s2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked, longest model bin
xtrk1_3 trk_d1 iref trk1_s3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked, longest model bin
xtrk1_sw sum trk1 trk_d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, tens of nA
xtrk2_0 trk2_s1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked, longest model bin
xtrk2_1 trk2_s2 iref trk2_s1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked, longest model bin
xtrk2_2 trk2_s3 iref trk2_s2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked, longest model bin
xtrk2_3 trk_d2 iref trk2_s3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked, longest model bin
xtrk2_sw sum trk2 trk_d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, tens of nA

* STARVE BIAS
* Both diodes carry four times a stage current, so the bias lines settle within
* about 10 ns of a code step.
xsum_sw bias_n en sum vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ carries the whole DAC current
xbias_n bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 m=32 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ four times a stage source
xbias_nm bias_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 m=32 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ copies the sum to pmos
xbias_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 m=32 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ four times a stage source
xoff_n bias_n en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds sources off
xoff_p bias_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds sources off
cw_bias_n bias_n vss 5f
cw_bias_p bias_p vss 5f

* RING
* The wide starving devices keep charge on their drains, so a stage draws its
* bias current through the whole cycle and f stays close to linear in the code.
xs1_ps top1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 m=8 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ wide, drain is the reservoir
xs1_p ring1 ring5 top1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ minimum length for speed
xs1_n ring1 ring5 bot1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ twice minimum length
xs1_ns bot1 bias_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 m=8 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ wide, drain is the reservoir
xs1_hold ring1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds ring1 low while disabled, so the ring starts on enable
cw_ring1 ring1 vss 1f
xs2_ps top2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 m=8 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ wide, drain is the reservoir
xs2_p ring2 ring1 top2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ minimum length for speed
xs2_n ring2 ring1 bot2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ twice minimum length
xs2_ns bot2 bias_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 m=8 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ wide, drain is the reservoir
cw_ring2 ring2 vss 1f
xs3_ps top3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 m=8 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ wide, drain is the reservoir
xs3_p ring3 ring2 top3 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ minimum length for speed
xs3_n ring3 ring2 bot3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ twice minimum length
xs3_ns bot3 bias_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 m=8 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ wide, drain is the reservoir
cw_ring3 ring3 vss 1f
xs4_ps top4 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 m=8 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ wide, drain is the reservoir
xs4_p ring4 ring3 top4 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ minimum length for speed
xs4_n ring4 ring3 bot4 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ twice minimum length
xs4_ns bot4 bias_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 m=8 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ wide, drain is the reservoir
cw_ring4 ring4 vss 1f
xs5_ps top5 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 m=8 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ wide, drain is the reservoir
xs5_p ring5 ring4 top5 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ minimum length for speed
xs5_n ring5 ring4 bot5 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ twice minimum length
xs5_ns bot5 bias_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 m=8 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ wide, drain is the reservoir
cw_ring5 ring5 vss 1f

* LEVEL RESTORER
xo1_pa tap ring5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the ring
xo1_pb tap en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds tap high when off
xo1_na tap ring5 o1_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the ring
xo1_nb o1_s en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series with ring input
xo2_n out tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives divider and outbuf
xo2_p out tap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives divider and outbuf
cw_tap tap vss 1f
cw_out out vss 2f
.ends zintap_dco
