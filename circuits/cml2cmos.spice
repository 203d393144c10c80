* cml2cmos: CML to CMOS converter with a rest-low output

.subckt cml2cmos vdd vss in_p in_n out tail en

* differential pair into a pfet mirror

* 0.5 mA tail at the 12.5 uA/um reference density
xtail t tail vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
* pair switched fully by the second divider, about 0.3 V a side after its coupling caps
xin_p mir in_p t vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_n amp in_n t vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
* wide mirror, so its gate stays near the inverter threshold at ss_cold
xld_d mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
xld_o amp mir vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16

* amp is held high while disabled. A clamp to vss would draw current from the mirror
* through both input devices, whose gates then sit at vdd.
xclamp amp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters, an odd count so that out rests low while disabled
* 2:1 pfet to nfet, growing toward the first TSPC stage
xi1p buf1 amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n buf1 amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p buf2 buf1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2n buf2 buf1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3p out buf2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xi3n out buf2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads until the prescaler is drawn, 20 um each
cw_mir mir vss 2f
cw_amp amp vss 2f
cw_buf1 buf1 vss 2f
cw_buf2 buf2 vss 2f
.ends cml2cmos
