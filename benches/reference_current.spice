* reference_current: the chip's 100 uA reference, as a pfet mirror of kit devices

* The 100 uA into the diode stands for the chip's reference. The mirror gives ibias
* a real output resistance and needs about 0.3 V of headroom under vdd at ss_cold.
.subckt reference_current vdd out
iref pdiode 0 100u
xdiode pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
xout out pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
.ends reference_current
