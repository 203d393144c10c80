* cells of the flattening case

.subckt gen vdd vss in out
xbuf vdd vss in mid inverter wn={ 1 + 1 }
xbuf2 vdd vss mid
+ out inverter $ continued on the line above
x1 mid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
M1 OUT Mid vss VSS nmos_model w = 1u l = 0.15u
.ends gen

.subckt inverter vdd vss a y wn=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends inverter

* a second definition, which ngspice ignores
.subckt inverter vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15
.ends inverter

.subckt load a b
r1 a b 1k
xq a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends load
