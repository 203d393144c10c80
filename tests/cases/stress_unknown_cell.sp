stress flattening case: an instance of a cell that no netlist defines
.subckt gen vdd vss in out
xbuf vdd vss in out buffer
.ends gen
xgen vdd 0 in out gen
.end
