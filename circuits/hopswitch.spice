* hopswitch: differential series-shunt switch with its select and gate drivers

.subckt hopswitch vdd vss tank_p tank_n out_p out_n sel cal_sel cal_busy vbs

* taps
* 90 fF a side against about 150 fF at the switch node passes over a third of the tank
* swing. The low-cap corners shrink the tap but not the node's junctions, so the tap is
* sized there, at the cost of about half a point of amplitude change. Four units of
* 22.5 fF each, drawn two by two.
xtap_p tank_p sw_p sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17 m=4
xtap_n tank_n sw_n sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17 m=4

* series pair
* M1, M3 and M2 sit in an isolated p-well at vbs, the level of their channels. An on
* gate carries the channel's ripple above vdd through its resistor, which against a
* body at vss is more than the supply. The well also takes away the body effect.
* 46 um for 35 ohm at ss_hot (1.62 V, channel at vbs), 21 ohm at tt, so an off
* branch loses about 26 dB across the tap at 4488 MHz
xm1_p sw_p gate1_p out_p vbs sky130_fd_pr__nfet_01v8_lvt w=46 l=0.15 nf=8 ad=6.67 as=8.3375 pd=48.32 ps=60.4
xm1_n sw_n gate1_n out_n vbs sky130_fd_pr__nfet_01v8_lvt w=46 l=0.15 nf=8 ad=6.67 as=8.3375 pd=48.32 ps=60.4

* shunts across the pair
* Both shunts close across the pair, not to vss or vbs. Every channel then stays at
* vbs through the bias resistors whatever the state, so a hop moves no DC level, and
* the shunt current returns locally without a bypass cap. To a differential signal a
* device across the pair is two devices of twice its width to a virtual ground, so
* M3 of 23 um matches an M1-wide shunt on each side and M2 of 12 um a half-width one.
xm3 sw_p gate3 sw_n vbs sky130_fd_pr__nfet_01v8_lvt w=23 l=0.15 nf=4 ad=3.335 as=5.0025 pd=24.16 ps=36.24
xm2 out_p gate2 out_n vbs sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* channel bias
* About 3 kohm. A select edge kicks the channel common mode by about 0.1 V, and
* while it recovers the chain's phase drifts, which reads as a period error at the
* output. 3 kohm against the node's 0.3 pF brings it back within 1 ns. The resistors
* see the differential swing only while the branch is selected, which costs about
* half a point of amplitude change.
xbias_sw_p sw_p vbs vss sky130_fd_pr__res_high_po w=0.35 l=2.3
xbias_sw_n sw_n vbs vss sky130_fd_pr__res_high_po w=0.35 l=2.3
xbias_out_p out_p vbs vss sky130_fd_pr__res_high_po w=0.35 l=2.3
xbias_out_n out_n vbs vss sky130_fd_pr__res_high_po w=0.35 l=2.3

* gate resistors
* 600 ohm each for a gate time constant near 65 ps at tt
xrgate1_p drive_on gate1_p vss sky130_fd_pr__res_high_po w=1.41 l=1.4
xrgate1_n drive_on gate1_n vss sky130_fd_pr__res_high_po w=1.41 l=1.4
xrgate3 drive_off gate3 vss sky130_fd_pr__res_high_po w=1.41 l=1.4
xrgate2 drive_off gate2 vss sky130_fd_pr__res_high_po w=1.41 l=1.4

* select
* cal_sel while cal_busy is high, sel otherwise
xbusyinv_n busy_b cal_busy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbusyinv_p busy_b cal_busy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandsel_n1 pick_sel sel nsel vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandsel_n2 nsel busy_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandsel_p1 pick_sel sel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandsel_p2 pick_sel busy_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandcal_n1 pick_cal cal_sel ncal vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandcal_n2 ncal cal_busy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandcal_p1 pick_cal cal_sel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandcal_p2 pick_cal cal_busy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandout_n1 chosen pick_sel nout vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnandout_n2 nout pick_cal vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnandout_p1 chosen pick_sel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnandout_p2 chosen pick_cal vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drivers
xinvb_n chosen_b chosen vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvb_p chosen_b chosen vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrvon_n drive_on chosen_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdrvon_p drive_on chosen_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xdrvoff_n drive_off chosen vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvoff_p drive_off chosen vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends hopswitch
