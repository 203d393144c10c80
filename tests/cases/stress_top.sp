stress flattening case: a generator of two inverters and a MOSFET card, with a bench load
.include "stress_cells.spice"
.include "stress_header.spice"

vdd vdd 0 1.75
xgen vdd gnd in lo_p gen
xbench lo_p 0 load
mbench lo_p in 0 0 nmos_model w=1u l=1u

.control
save all
xcontrol a b c d sky130_fd_pr__nfet_01v8
.endc
.end
