* bias: mirror references, switch channel bias and combiner gate bias from ibias

.subckt bias vdd vss ibias nb_vco nb_buf nb_pre vbs vbc

* input reference
* 25 uA/um at 100 uA, the nb_vco density, in 2 um fingers like the sink
xin ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 50 uA into the pfet reference
xsink pref ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet mirror, 12.5 uA per 5 um finger
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpvco nb_vco pref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xppre nb_pre pref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 75 uA for the combiner replica and for the nb_buf reference
xpbuf nb_buf pref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xpvbc vbc pref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* mirror gate diodes
* 50 uA at 25 uA/um
xdvco nb_vco nb_vco vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 uA at 25 uA/um
xdpre nb_pre nb_pre vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* combiner gate replica
* One 2 um finger of the combiner pair at its balanced density (1.5 mA in 40 um)
xrpair vbc vbc tail_replica vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The replica tail is a resistor, so 75 uA sets 0.25 V across it at every process
* corner. It moves only with the poly sheet resistance (0.25 V at ss_cold, 0.21 V at
* ff_cold, where the tails need less).
xrtail tail_replica vss vss sky130_fd_pr__res_high_po w=1 l=9.6

* nb_buf reference at the tail's drain voltage
* A plain diode at 0.76 V would leave the combiner tails, at 0.25 V, about 8% short.
* The cascode repeats the replica stack, so the reference drain sits at the
* tail_replica voltage. Follower sinks see more drain voltage and run 5% high.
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
* 31 kohm of source, so 4 pF puts the corner near 1.3 MHz
xcvbs1 vbs vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbs2 vbs vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbs3 vbs vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbs4 vbs vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbs5 vbs vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends bias
