stress flattening case: an instance with one net too few for its cell
.subckt gen vdd vss in out
xn out in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends gen
xgen vdd 0 in out gen
.end
