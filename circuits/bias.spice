* bias: mirror references, switch channel bias and combiner gate bias from ibias

.subckt bias vdd vss ibias nb_vco nb_buf nb_pre vbs vbc

* input reference
* 25 uA/um at 100 uA, the nb_vco density, in 2 um fingers like the sink
xin ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 50 uA into the pfet reference
xsink pref ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet mirror, 6.25 uA per 5 um finger
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 60 uA for the oscillator tails, which keeps their swing at 1.62 V, 85 C with low resistors
xpvco nb_vco pref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xppre nb_pre pref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 25 uA for the level-shift diode
xpshift shift pref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* buffer current that tracks the load resistor
* The combiner's swing and its DC drop are both tail current times load. We take the
* buffer current from 2/9 of vdd across a string of the load's own resistor unit, so
* that product stays at a fixed fraction of vdd at every resistor corner and
* temperature. The cell is open loop (a divider, a diode and a follower, each with one
* operating point), so it needs neither a stability nor a start-up run.
xtrack1 vdd track_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.6
xtrack2 track_1 track_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.6
xtrack3 track_2 track_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.6
xtrack4 track_3 track_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.6
xtrack5 track_4 track_5 vss sky130_fd_pr__res_high_po w=1.41 l=7.6
xtrack6 track_5 track_6 vss sky130_fd_pr__res_high_po w=1.41 l=7.6
xtrack7 track_6 vtrack vss sky130_fd_pr__res_high_po w=1.41 l=7.6
xtrack8 vtrack track_8 vss sky130_fd_pr__res_high_po w=1.41 l=7.6
xtrack9 track_8 vss vss sky130_fd_pr__res_high_po w=1.41 l=7.6
* The shift diode's 25 uA is taken out of vtrack again here, at nb_vco's 30 uA/um, so
* the tap carries no net current and stays at 2/9 of vdd.
xtrack_sink vtrack nb_vco vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* Diode and converter run at the same 12.5 uA/um with their sources at the same
* level, so their gate-source voltages cancel and the string sees vtrack. At ss,
* 1.62 V, -40 C the pfet diode leaves the converter only about 0.1 V of drain, and
* the current comes out about 10% low (0.34 V across the string). That is kept,
* because the follower's gate-source voltage is highest there and the sinks need
* the headroom. A converter held in saturation (lvt pfet mirror) gave the sinks
* 0.05 V at the trough at ss_cold.
xshift shift shift vtrack vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconvert ptrack shift vconvert vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* twelve load units in series
xrconv1 vconvert conv_1 vss sky130_fd_pr__res_high_po w=5.73 l=2.6
xrconv2 conv_1 conv_2 vss sky130_fd_pr__res_high_po w=5.73 l=2.6
xrconv3 conv_2 conv_3 vss sky130_fd_pr__res_high_po w=5.73 l=2.6
xrconv4 conv_3 conv_4 vss sky130_fd_pr__res_high_po w=5.73 l=2.6
xrconv5 conv_4 conv_5 vss sky130_fd_pr__res_high_po w=5.73 l=2.6
xrconv6 conv_5 conv_6 vss sky130_fd_pr__res_high_po w=5.73 l=2.6
xrconv7 conv_6 conv_7 vss sky130_fd_pr__res_high_po w=5.73 l=2.6
xrconv8 conv_7 conv_8 vss sky130_fd_pr__res_high_po w=5.73 l=2.6
xrconv9 conv_8 conv_9 vss sky130_fd_pr__res_high_po w=5.73 l=2.6
xrconv10 conv_9 conv_10 vss sky130_fd_pr__res_high_po w=5.73 l=2.6
xrconv11 conv_10 conv_11 vss sky130_fd_pr__res_high_po w=5.73 l=2.6
xrconv12 conv_11 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.6
* half the tracking current each to the combiner replica and the nb_buf reference
xptrack ptrack ptrack vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xpbuf nb_buf ptrack vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xpvbc vbc ptrack vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* mirror gate diodes
* 60 uA at 30 uA/um, which sets the oscillator tails
xdvco nb_vco nb_vco vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 uA at 25 uA/um
xdpre nb_pre nb_pre vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* combiner gate replica
* one 2 um finger of the combiner pair, near the pairs' balanced density
xrpair vbc vbc tail_replica vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The replica tail is a resistor on the tracking current, so the tails get about
* 0.27 V at tt, scaled with vdd, at every process and resistor corner.
xrtail tail_replica vss vss sky130_fd_pr__res_high_po w=1 l=11.5

* nb_buf reference at the tail's drain voltage
* A plain diode at 0.76 V would leave the combiner tails, at 0.25 V, about 8% short.
* The cascode repeats the replica stack, so the reference drain sits at the
* tail_replica voltage. Follower sinks see more drain voltage and run a little high.
xcasbuf nb_buf vbc buf_drain vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 75 uA at 6.25 uA/um, in 4 um fingers like the tails
xdbuf buf_drain nb_buf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* switch channel bias
* A divider of nine equal 20 kohm units gives 2/9 of vdd (0.40 V at 1.80 V), which
* tracks the supply so the switch overdrive holds up at 1.62 V.
xvbs1 vdd vbs_1 vss sky130_fd_pr__res_high_po w=1 l=60.3
xvbs2 vbs_1 vbs_2 vss sky130_fd_pr__res_high_po w=1 l=60.3
xvbs3 vbs_2 vbs_3 vss sky130_fd_pr__res_high_po w=1 l=60.3
xvbs4 vbs_3 vbs_4 vss sky130_fd_pr__res_high_po w=1 l=60.3
xvbs5 vbs_4 vbs_5 vss sky130_fd_pr__res_high_po w=1 l=60.3
xvbs6 vbs_5 vbs_6 vss sky130_fd_pr__res_high_po w=1 l=60.3
xvbs7 vbs_6 vbs vss sky130_fd_pr__res_high_po w=1 l=60.3
xvbs8 vbs vbs_8 vss sky130_fd_pr__res_high_po w=1 l=60.3
xvbs9 vbs_8 vss vss sky130_fd_pr__res_high_po w=1 l=60.3

* bypass caps
xcin ibias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcpref pref vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvco nb_vco vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbuf nb_buf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcpre nb_pre vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbc vbc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcptrack ptrack vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvtrack vtrack vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 31 kohm of source, so 4 pF puts the corner near 1.3 MHz
xcvbs1 vbs vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbs2 vbs vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbs3 vbs vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbs4 vbs vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbs5 vbs vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20


* estimated wire loads until the bias block is drawn, at 0.1 fF/um
* inner nets, 30 um each
cw_pref pref vss 3f
cw_ptrack ptrack vss 3f
cw_vtrack vtrack vss 3f
cw_shift shift vss 3f
cw_vconvert vconvert vss 3f
cw_tail_replica tail_replica vss 3f
cw_buf_drain buf_drain vss 3f
* lines to the blocks: ibias from its pin, nb_vco to the three oscillators, the others to the
* core and the prescaler
cw_ibias ibias vss 10f
cw_nb_vco nb_vco vss 40f
cw_nb_buf nb_buf vss 10f
cw_nb_pre nb_pre vss 15f
cw_vbs vbs vss 10f
cw_vbc vbc vss 10f
.ends bias
