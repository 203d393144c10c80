* combiner: three AC-coupled CML pairs into shared loads

.subckt combiner vdd vss in1_p in1_n in2_p in2_n in3_p in3_n out_p out_n nb_buf vbc

* loads
* 110 ohm a side (two 220 ohm in parallel), 0.33 V at 3 mA. All three tails stay on,
* so 4.5 mA flows in each side and the output common mode sits 0.49 V below vdd.
xload_p1 vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=2.6
xload_p2 vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=2.6
xload_n1 vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=2.6
xload_n2 vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=2.6

* branch 1
* 406 fF coupling. The pair's own input is near 70 fF, and 200 fF would
* lose a quarter of the switch swing before the gate.
xcin1_p in1_p gate1_p sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xcin1_n in1_n gate1_n sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
* 20 kohm to vbc, corner near 16 MHz
xrg1_p gate1_p vbc vss sky130_fd_pr__res_high_po w=1 l=60.3
xrg1_n gate1_n vbc vss sky130_fd_pr__res_high_po w=1 l=60.3
* 37.5 uA/um when balanced, in 2 um fingers like the replica in bias. A wider
* pair switches on less swing but its gate capacitance eats more of the swing.
xm1_p out_n gate1_p tail1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xm1_n out_p gate1_n tail1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
* 3 mA at the nb_buf density
xtail1 tail1 nb_buf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=480 nf=120 ad=69.6 as=70.76 pd=514.8 ps=523.38

* branch 2
xcin2_p in2_p gate2_p sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xcin2_n in2_n gate2_n sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xrg2_p gate2_p vbc vss sky130_fd_pr__res_high_po w=1 l=60.3
xrg2_n gate2_n vbc vss sky130_fd_pr__res_high_po w=1 l=60.3
xm2_p out_n gate2_p tail2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xm2_n out_p gate2_n tail2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xtail2 tail2 nb_buf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=480 nf=120 ad=69.6 as=70.76 pd=514.8 ps=523.38

* branch 3
xcin3_p in3_p gate3_p sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xcin3_n in3_n gate3_n sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xrg3_p gate3_p vbc vss sky130_fd_pr__res_high_po w=1 l=60.3
xrg3_n gate3_n vbc vss sky130_fd_pr__res_high_po w=1 l=60.3
xm3_p out_n gate3_p tail3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xm3_n out_p gate3_n tail3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xtail3 tail3 nb_buf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=480 nf=120 ad=69.6 as=70.76 pd=514.8 ps=523.38

.ends combiner
