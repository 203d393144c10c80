* lines of the drawn core as its extraction names them, with each switch flattened into it
.subckt hopcore vdd vss feed3_p sw3_p vbs
X34 sw3_p xsw3_gate1_p xsw3_sw_p vbs sky130_fd_pr__nfet_01v8_lvt w=46 l=0.15 nf=8 ad=8.42375 as=8.42375 pd=54.68 ps=54.68
Cw184 feed3_p xsw3_gate1_p 6.95e-18
.ends hopcore
