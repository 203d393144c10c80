* mixer_quad: switching quad of a double-balanced mixer, the testbench load on lo

.subckt mixer_quad vdd vss lo_p lo_n

* gate bias replica
* About 45 uA into a W = 2 um diode at tt, which puts its gate near threshold plus 0.1 V
xrbias vdd replica vss sky130_fd_pr__res_high_po w=1 l=60.3
xreplica replica replica vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcreplica replica vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gate coupling
xc1 lo_p gate1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2 lo_n gate2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc3 lo_n gate3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc4 lo_p gate4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xrg1 gate1 replica vss sky130_fd_pr__res_high_po w=1 l=60.3
xrg2 gate2 replica vss sky130_fd_pr__res_high_po w=1 l=60.3
xrg3 gate3 replica vss sky130_fd_pr__res_high_po w=1 l=60.3
xrg4 gate4 replica vss sky130_fd_pr__res_high_po w=1 l=60.3

* quad
xm1 if_p gate1 rf_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 if_n gate2 rf_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 if_p gate3 rf_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 if_n gate4 rf_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* RF and IF ports
rrf_p rf_p vss 50
rrf_n rf_n vss 50
rif_p if_p vss 50
rif_n if_n vss 50

.ends mixer_quad
