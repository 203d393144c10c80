* follower: differential source follower into the mixer quad and prescaler

.subckt follower vdd vss in_p in_n lo_p lo_n nb_buf

* followers
* Wide, so lo sits about 0.72 V below the combiner output and the sink keeps its
* headroom at ss_cold
xsf_p vdd in_p lo_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=160 nf=40 ad=24.36 as=23.2 pd=180.18 ps=171.6
xsf_n vdd in_n lo_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=160 nf=40 ad=24.36 as=23.2 pd=180.18 ps=171.6

* sinks
* 2.5 mA at the nb_buf density
xsink_p lo_p nb_buf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=400 nf=100 ad=58 as=59.16 pd=429 ps=437.58
xsink_n lo_n nb_buf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=400 nf=100 ad=58 as=59.16 pd=429 ps=437.58

.ends follower
