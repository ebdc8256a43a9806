.subckt zintap_dco vdd vss en iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5
+ trk0 trk1 trk2 trk3 out

* ENABLE
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static signal
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static signal

* CURRENT REFERENCE
* The bias sinks 20 uA from iref. The cells mirror this diode through a low-pass on
* their common gate (iref_f), which no code moves, so that the noise of the bias
* block and of the diode does not reach the ring above a few tens of kHz.
xref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, ten units of 2 uA
cw_iref iref vss 5f
xfilt_r filt_m iref_f vss sky130_fd_pr__res_high_po_0p35 l=400 $ 400 kohm against the cell gates
cw_iref_f iref_f vss 10f

* FILTER START-UP
* Through the filter alone the gate line would take several microseconds to settle,
* against the wait of 1 us before the band search. While disabled the line is held at
* vss and the filter is cut from iref, so no current flows. At enable the diode pulls
* the line up through the bypass with all cells fully on, which is fast, instead of
* the 20 uA of iref pulling it down from vdd. The bypass then fades out slowly as
* kick ramps down, 1 to 3 us after enable, so that its channel charge goes to iref.
xfilt_en iref en filt_m vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cuts filter and bypass from iref while disabled
xfilt_sw filt_m kick iref_f vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bypass, wide against the diode's 1/gm
xfilt_pre iref_f en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate line at vss while disabled
xkick_dn1 kick en kick1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow ramp, five in series
xkick_dn2 kick1 en kick2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow ramp, five in series
xkick_dn3 kick2 en kick3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow ramp, five in series
xkick_dn4 kick3 en kick4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow ramp, five in series
xkick_dn5 kick4 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow ramp, five in series
xkick_up kick en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resets the ramp while disabled
xkick_c vss kick vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ramp capacitor, inverted over the ramp
cw_kick kick vss 2f

* BASE CURRENT
xbase sum iref_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=80 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets band 0 frequency
xfloor dump iref_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=80 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the dump diode in the starve diode's current range

* BAND DAC
xband0 band_d0 iref_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band step, binary
xband0_on sum band0_b band_d0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ saturated at the band current with 0.3 V left to the source
xband0_off dump band0_t band_d0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers to the dump, same size
xband1 band_d1 iref_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band step, binary
xband1_on sum band1_b band_d1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ saturated at the band current with 0.3 V left to the source
xband1_off dump band1_t band_d1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers to the dump, same size
xband2 band_d2 iref_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band step, binary
xband2_on sum band2_b band_d2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ saturated at the band current with 0.3 V left to the source
xband2_off dump band2_t band_d2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steers to the dump, same size
xband3 band_d3 iref_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=128 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ band step, binary
xband3_on sum band3_b band_d3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ saturated at the band current with 0.3 V left to the source
xband3_off dump band3_t band_d3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steers to the dump, same size

* FINE DAC
* Every unit has its own minimum switch finger, so that all unit drains sit at one
* voltage and the step from fine 31 to 32 equals one unit.
xfine0 fine_d0 iref_f vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=6 m=4 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ long unit, binary weighted
xfine0_on sum fine0_b fine_d0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one minimum finger a unit, saturated so its channel charge stays on the cell side
xfine0_off dump fine0_t fine_d0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ steers to the dump, same size
xfine1 fine_d1 iref_f vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=6 m=8 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ long unit, binary weighted
xfine1_on sum fine1_b fine_d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 $ one minimum finger a unit, saturated so its channel charge stays on the cell side
xfine1_off dump fine1_t fine_d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 $ steers to the dump, same size
xfine2 fine_d2 iref_f vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=6 m=16 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ long unit, binary weighted
xfine2_on sum fine2_b fine_d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 $ one minimum finger a unit, saturated so its channel charge stays on the cell side
xfine2_off dump fine2_t fine_d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 $ steers to the dump, same size
xfine3 fine_d3 iref_f vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=6 m=32 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ long unit, binary weighted
xfine3_on sum fine3_b fine_d3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 $ one minimum finger a unit, saturated so its channel charge stays on the cell side
xfine3_off dump fine3_t fine_d3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 $ steers to the dump, same size
xfine4 fine_d4 iref_f vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=6 m=64 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ long unit, binary weighted
xfine4_on sum fine4_b fine_d4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=64 $ one minimum finger a unit, saturated so its channel charge stays on the cell side
xfine4_off dump fine4_t fine_d4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=64 $ steers to the dump, same size
xfine5 fine_d5 iref_f vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=6 m=128 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ long unit, binary weighted
xfine5_on sum fine5_b fine_d5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=128 $ one minimum finger a unit, saturated so its channel charge stays on the cell side
xfine5_off dump fine5_t fine_d5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=128 $ steers to the dump, same size

* TRACKING DAC
* One fine unit is split into sixteen equal slices, each a steering pair on the
* unit's drain, so that sixteen tracking steps make one fine step at every carry.
xtrk trk_d iref_f vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=6 m=4 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ one fine unit
xtrk0_on sum trk0_b trk_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.4 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one slice, W/L a sixteenth of a fine finger, so the unit drain sits near the fine cells' drains
xtrk0_off dump trk0_t trk_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.4 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ steers to the dump, same size
xtrk1_on sum trk1_b trk_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 $ two slices
xtrk1_off dump trk1_t trk_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 $ steers to the dump, same size
xtrk2_on sum trk2_b trk_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 $ four slices
xtrk2_off dump trk2_t trk_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 $ steers to the dump, same size
xtrk3_on sum trk3_b trk_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 $ eight slices
xtrk3_off dump trk3_t trk_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 $ steers to the dump, same size
xtrk_rest dump vss trk_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.4 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sixteenth slice, always on the dump
cw_trk_d trk_d vss 2f

* SWITCH DRIVERS
* The pass gate stands in for the first inverter of the other path, so both
* switch gates of a cell cross together.
xband0_i1n band0_n1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xband0_i1p band0_n1 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal rise and fall
xband0_i2n band0_t band0_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xband0_i2p band0_t band0_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, both switches on at the crossing
xband0_pgn band0_n2 vdd band0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xband0_pgp band0_n2 vss band0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xband0_i3n band0_b band0_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xband0_i3p band0_b band0_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xband1_i1n band1_n1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xband1_i1p band1_n1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal rise and fall
xband1_i2n band1_t band1_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xband1_i2p band1_t band1_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, both switches on at the crossing
xband1_pgn band1_n2 vdd band1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xband1_pgp band1_n2 vss band1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xband1_i3n band1_b band1_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xband1_i3p band1_b band1_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xband2_i1n band2_n1 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xband2_i1p band2_n1 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal rise and fall
xband2_i2n band2_t band2_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xband2_i2p band2_t band2_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, both switches on at the crossing
xband2_pgn band2_n2 vdd band2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xband2_pgp band2_n2 vss band2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xband2_i3n band2_b band2_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xband2_i3p band2_b band2_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xband3_i1n band3_n1 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xband3_i1p band3_n1 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal rise and fall
xband3_i2n band3_t band3_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xband3_i2p band3_t band3_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, both switches on at the crossing
xband3_pgn band3_n2 vdd band3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xband3_pgp band3_n2 vss band3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xband3_i3n band3_b band3_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xband3_i3p band3_b band3_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xfine0_i1n fine0_n1 fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xfine0_i1p fine0_n1 fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal rise and fall
xfine0_i2n fine0_t fine0_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xfine0_i2p fine0_t fine0_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, both switches on at the crossing
xfine0_pgn fine0_n2 vdd fine0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xfine0_pgp fine0_n2 vss fine0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xfine0_i3n fine0_b fine0_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xfine0_i3p fine0_b fine0_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xfine1_i1n fine1_n1 fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xfine1_i1p fine1_n1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal rise and fall
xfine1_i2n fine1_t fine1_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xfine1_i2p fine1_t fine1_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, both switches on at the crossing
xfine1_pgn fine1_n2 vdd fine1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xfine1_pgp fine1_n2 vss fine1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xfine1_i3n fine1_b fine1_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xfine1_i3p fine1_b fine1_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xfine2_i1n fine2_n1 fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xfine2_i1p fine2_n1 fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal rise and fall
xfine2_i2n fine2_t fine2_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xfine2_i2p fine2_t fine2_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, both switches on at the crossing
xfine2_pgn fine2_n2 vdd fine2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xfine2_pgp fine2_n2 vss fine2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xfine2_i3n fine2_b fine2_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xfine2_i3p fine2_b fine2_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xfine3_i1n fine3_n1 fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xfine3_i1p fine3_n1 fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal rise and fall
xfine3_i2n fine3_t fine3_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xfine3_i2p fine3_t fine3_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, both switches on at the crossing
xfine3_pgn fine3_n2 vdd fine3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xfine3_pgp fine3_n2 vss fine3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xfine3_i3n fine3_b fine3_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xfine3_i3p fine3_b fine3_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xfine4_i1n fine4_n1 fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xfine4_i1p fine4_n1 fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal rise and fall
xfine4_i2n fine4_t fine4_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xfine4_i2p fine4_t fine4_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, both switches on at the crossing
xfine4_pgn fine4_n2 vdd fine4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xfine4_pgp fine4_n2 vss fine4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xfine4_i3n fine4_b fine4_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xfine4_i3p fine4_b fine4_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xfine5_i1n fine5_n1 fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xfine5_i1p fine5_n1 fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal rise and fall
xfine5_i2n fine5_t fine5_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xfine5_i2p fine5_t fine5_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, both switches on at the crossing
xfine5_pgn fine5_n2 vdd fine5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xfine5_pgp fine5_n2 vss fine5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xfine5_i3n fine5_b fine5_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xfine5_i3p fine5_b fine5_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xtrk0_i1n trk0_n1 trk0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xtrk0_i1p trk0_n1 trk0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal rise and fall
xtrk0_i2n trk0_t trk0_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xtrk0_i2p trk0_t trk0_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, both switches on at the crossing
xtrk0_pgn trk0_n2 vdd trk0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xtrk0_pgp trk0_n2 vss trk0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xtrk0_i3n trk0_b trk0_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xtrk0_i3p trk0_b trk0_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xtrk1_i1n trk1_n1 trk1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xtrk1_i1p trk1_n1 trk1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal rise and fall
xtrk1_i2n trk1_t trk1_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xtrk1_i2p trk1_t trk1_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, both switches on at the crossing
xtrk1_pgn trk1_n2 vdd trk1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xtrk1_pgp trk1_n2 vss trk1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xtrk1_i3n trk1_b trk1_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xtrk1_i3p trk1_b trk1_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xtrk2_i1n trk2_n1 trk2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xtrk2_i1p trk2_n1 trk2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal rise and fall
xtrk2_i2n trk2_t trk2_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xtrk2_i2p trk2_t trk2_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, both switches on at the crossing
xtrk2_pgn trk2_n2 vdd trk2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xtrk2_pgp trk2_n2 vss trk2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xtrk2_i3n trk2_b trk2_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xtrk2_i3p trk2_b trk2_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xtrk3_i1n trk3_n1 trk3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xtrk3_i1p trk3_n1 trk3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equal rise and fall
xtrk3_i2n trk3_t trk3_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xtrk3_i2p trk3_t trk3_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, both switches on at the crossing
xtrk3_pgn trk3_n2 vdd trk3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xtrk3_pgp trk3_n2 vss trk3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, so this path is as fast as the inverter path
xtrk3_i3n trk3_b trk3_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2
xtrk3_i3p trk3_b trk3_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches i2

* STARVE BIAS AND DUMP
* Both diodes carry sixteen times a stage current, which keeps their share of the
* phase noise low. The bias lines settle within about 15 ns of a code step.
* The dump diode copies the starve diode, so the dump node sits near the starve
* node's voltage.
xsum_sw bias_n en sum vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ carries the whole DAC current
xbias_n bias_n bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 m=128 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sixteen times a stage source
xbias_nm bias_p bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 m=128 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copies the sum to pmos
xbias_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 m=128 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ sixteen times a stage source
xdump_sw dump_n en dump vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xsum_sw
xdump_n dump_n dump_n vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 m=128 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xbias_n
xoff_n bias_n en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds sources off
xoff_p bias_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds sources off
cw_bias_n bias_n vss 15f
cw_bias_p bias_p vss 15f
cw_sum sum vss 10f
cw_dump dump vss 10f

* RING
* The wide starving devices keep charge on their drains, so a stage draws its
* bias current through the whole cycle and f stays close to linear in the code.
* The nfet starving devices and their diodes are lvt, whose flicker noise is
* several times lower in the kit's models than that of nfet_01v8.
xs1_ps top1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 m=8 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ wide, drain is the reservoir
xs1_p ring1 ring5 top1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ minimum length for speed
xs1_n ring1 ring5 bot1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice minimum length
xs1_ns bot1 bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 m=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide, drain is the reservoir
xs1_hold ring1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds ring1 low while disabled, so the ring starts on enable
cw_ring1 ring1 vss 1f
xs2_ps top2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 m=8 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ wide, drain is the reservoir
xs2_p ring2 ring1 top2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ minimum length for speed
xs2_n ring2 ring1 bot2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice minimum length
xs2_ns bot2 bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 m=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide, drain is the reservoir
cw_ring2 ring2 vss 1f
xs3_ps top3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 m=8 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ wide, drain is the reservoir
xs3_p ring3 ring2 top3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ minimum length for speed
xs3_n ring3 ring2 bot3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice minimum length
xs3_ns bot3 bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 m=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide, drain is the reservoir
cw_ring3 ring3 vss 1f
xs4_ps top4 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 m=8 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ wide, drain is the reservoir
xs4_p ring4 ring3 top4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ minimum length for speed
xs4_n ring4 ring3 bot4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice minimum length
xs4_ns bot4 bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 m=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide, drain is the reservoir
cw_ring4 ring4 vss 1f
xs5_ps top5 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 m=8 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ wide, drain is the reservoir
xs5_p ring5 ring4 top5 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ minimum length for speed
xs5_n ring5 ring4 bot5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice minimum length
xs5_ns bot5 bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 m=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide, drain is the reservoir
cw_ring5 ring5 vss 1f

* LEVEL RESTORER
* Once the starving drains have settled, the ring's low level sits up to about 0.8 V at the
* lowest band currents in fast silicon at 125 C. The first stage trips above it (0.8 to 1.05 V
* over the corners), and takes ring4 so that the output is low while the ring is held.
xo0_p level ring4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-up sets the high trip point
xo0_n level ring4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-down
xo0_dp dummy ring5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy of the level stage's gate area, so ring4 and ring5 carry one load
xo0_dn dummy ring5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy of the level stage's gate area, so ring4 and ring5 carry one load
xo1_pa tap level vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the level stage
xo1_pb tap en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds tap high when off
xo1_na tap level o1_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the level stage
xo1_nb o1_s en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series with the level input
xo2_n out tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives divider and outbuf
xo2_p out tap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives divider and outbuf
cw_level level vss 1f
cw_dummy dummy vss 1f
cw_tap tap vss 1f
cw_out out vss 2f
.ends zintap_dco
