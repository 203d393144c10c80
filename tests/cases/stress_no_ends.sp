stress flattening case: a subcircuit that is never closed
.subckt gen vdd vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xgen vdd 0 in out gen
.end
