* follower: differential source follower into the mixer quad and prescaler

.subckt follower vdd vss in_p in_n lo_p lo_n nb_buf

* followers
* Each device sits in its own isolated p-well (deep n-well at vdd) with its body tied
* to its source. Without body effect lo sits about 40 mV higher, which the sinks need
* at ss_hot, and the gain rises from 0.78 to 0.84 at 4.5 GHz. The well's junction
* to the deep n-well is not in this netlist; it lands on lo, which is driven low.
* W = 80, because the gates load the combiner output. The source stripes are the
* inner ones, so that lo carries the smaller junction.
xsf_p vdd in_p lo_p lo_p sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=20 ad=12.76 as=11.6 pd=94.38 ps=85.8
xsf_n vdd in_n lo_n lo_n sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=20 ad=12.76 as=11.6 pd=94.38 ps=85.8

* sinks
* 1.5 mA at tt, 20 times the nb_buf reference. Their drains are half the load on lo,
* so no more current than the mixer and prescaler need.
xsink_p lo_p nb_buf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=240 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.28
xsink_n lo_n nb_buf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=240 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.28

.ends follower
