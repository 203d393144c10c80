* combiner: three AC-coupled CML pairs into shared loads

.subckt combiner vdd vss in1_p in1_n in2_p in2_n in3_p in3_n out_p out_n nb_buf vbc

* loads
* One 220 ohm unit a side. The bias block builds the tail current from a string of the
* same unit, so tail current times load holds at every resistor corner (0.36 V at tt,
* in proportion to vdd). All three tails stay on, so the output common mode sits 1.5
* times that below vdd.
xload_p vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=2.6
xload_n vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=2.6

* branch 1
* 406 fF coupling against about 35 fF at the pair's gate, four units of 102 fF
xcin1_p in1_p gate1_p sky130_fd_pr__cap_mim_m3_1 w=5.5 l=8.78 m=4
xcin1_n in1_n gate1_n sky130_fd_pr__cap_mim_m3_1 w=5.5 l=8.78 m=4
* 20 kohm to vbc, corner near 20 MHz
xrg1_p gate1_p vbc vss sky130_fd_pr__res_high_po w=0.69 l=41
xrg1_n gate1_n vbc vss sky130_fd_pr__res_high_po w=0.69 l=41
* 37.5 uA/um when balanced, the density of the vbc replica. Three pairs' drains and
* their output conductance load the output, so the pairs are kept narrow. Each pair is
* drawn interdigitated in one row, with a dummy finger at each end on the tail.
xm1_p out_n gate1_p tail1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xm1_n out_p gate1_n tail1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xdummy1_l tail1 vss tail1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xdummy1_r tail1 vss tail1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
* 1.65 mA at tt, 22 times the nb_buf reference
xtail1 tail1 nb_buf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=264 nf=33 ad=39.44 as=39.44 pd=281.86 ps=281.86

* branch 2
xcin2_p in2_p gate2_p sky130_fd_pr__cap_mim_m3_1 w=5.5 l=8.78 m=4
xcin2_n in2_n gate2_n sky130_fd_pr__cap_mim_m3_1 w=5.5 l=8.78 m=4
xrg2_p gate2_p vbc vss sky130_fd_pr__res_high_po w=0.69 l=41
xrg2_n gate2_n vbc vss sky130_fd_pr__res_high_po w=0.69 l=41
xm2_p out_n gate2_p tail2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xm2_n out_p gate2_n tail2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xdummy2_l tail2 vss tail2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xdummy2_r tail2 vss tail2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xtail2 tail2 nb_buf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=264 nf=33 ad=39.44 as=39.44 pd=281.86 ps=281.86

* branch 3
xcin3_p in3_p gate3_p sky130_fd_pr__cap_mim_m3_1 w=5.5 l=8.78 m=4
xcin3_n in3_n gate3_n sky130_fd_pr__cap_mim_m3_1 w=5.5 l=8.78 m=4
xrg3_p gate3_p vbc vss sky130_fd_pr__res_high_po w=0.69 l=41
xrg3_n gate3_n vbc vss sky130_fd_pr__res_high_po w=0.69 l=41
xm3_p out_n gate3_p tail3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xm3_n out_p gate3_n tail3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xdummy3_l tail3 vss tail3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xdummy3_r tail3 vss tail3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xtail3 tail3 nb_buf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=264 nf=33 ad=39.44 as=39.44 pd=281.86 ps=281.86

.ends combiner
