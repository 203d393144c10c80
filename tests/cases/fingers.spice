* three fingers of one device, a second device, a resistor and parasitics
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1.5 pd=10 as=1 ps=6 w=5 l=0.15
X1 r1 vss sky130_fd_pr__res_high_po_0p35 l=2.3
X2 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=5 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1.5 ps=10 w=5 l=0.15
X4 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
C0 a vss 1.5e-15
C1 g b 2e-16
.ends
