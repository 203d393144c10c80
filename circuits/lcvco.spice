* lcvco: cross-coupled LC oscillator with a 5-bit switched MIM bank

.subckt lcvco vdd vss tank_p tank_n tail nb_vco b0 b1 b2 b3 b4

* cross-coupled pair
* 48 um for start-up in about 5 ns at ss_hot (band 3, code 31)
* The pair sits in its own p-well in deep n-well, with the well tied to the tail, so
* the layout must draw the deep n-well and tie it to vdd. The tanks reach vdd plus
* their peak (2.7 V at ff_cold), and a body at vss would see that from drain and gate.
xpair_p tank_p tank_n tail tail sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpair_n tank_n tank_p tail tail sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* tail
* 144 um for 4.0 mA at tt. The tank swing is current-limited at 1.62 V and 85 C, and the
* buffer's swing there follows it. The tail drain sits near 0.9 V, well above the
* reference diode, so the mirror gives a little more than its ratio.
xtail tail nb_vco vss vss sky130_fd_pr__nfet_01v8 w=144 l=0.5 nf=16 ad=20.88 as=23.49 pd=148.64 ps=167.22

* fixed cap
* 515 fF differential. With the pair, the bank in its off state, the switch tap and
* the feeds this is C0 (code 0), about 0.84 of the tank capacitance at code 13, which
* puts code 13 on the carrier at tt with the oscillator selected.
xcfix tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=15.82 l=16

* bank
* Each bit is a MIM pair into a switch across the pair, so the differential step is
* half of one MIM less its off-state share. The step of bit 0 is 1.22% of the tank
* capacitance, and codes 0 and 31 sit about 9% above and below code 13. Switch widths
* scale with the bit to keep the on-state Q of every bit near 40 at 4.5 GHz. The bleed
* and park resistors put a load of about 20 fF on each bank node whatever the bit,
* which takes a larger share of the small bits' off state, so bits 0 to 3 carry MIMs
* wider than binary (31.6 fF for bit 0) to keep the steps binary.

* bank bias
* Each switch node has two equal resistors, one to the inverted bit and one to vss.
* An off switch then sits near half of vdd, so the bank node's swing stays below
* 1.95 V against the grounded gate and body, and above vss. An on switch's nodes go
* to 0 V. Each resistor is twice the length that settling alone would need, so the
* two in parallel settle a code change in about 5 ns.

* gate rail
* The on gates are driven from about 0.92 of vdd (1.66 V at tt), not vdd. An on
* switch's channel carries the tank's common mode at twice the carrier, and its gate
* follows through the channel capacitance by up to 60 mV, which took the gate above
* vdd. The divider draws about 40 uA. The 3.2 pF holds the dip to about 0.15 V when
* bit 4 turns on.
xrail_top vdd von vss sky130_fd_pr__res_high_po w=0.35 l=2.7
xrail_bottom von vss vss sky130_fd_pr__res_high_po w=0.35 l=42.3
xcrail von vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* bit 0
xcbank0_p tank_p bank0_p sky130_fd_pr__cap_mim_m3_1 w=4.05 l=3.54
xcbank0_n tank_n bank0_n sky130_fd_pr__cap_mim_m3_1 w=4.05 l=3.54
xswitch0 bank0_p on0 bank0_n vss sky130_fd_pr__nfet_01v8 w=10.2 l=0.15 nf=2 ad=1.479 as=2.958 pd=10.78 ps=21.56
xbleed0_p bank0_p off0 vss sky130_fd_pr__res_high_po w=0.35 l=313.2
xbleed0_n bank0_n off0 vss sky130_fd_pr__res_high_po w=0.35 l=313.2
xpark0_p bank0_p vss vss sky130_fd_pr__res_high_po w=0.35 l=313.2
xpark0_n bank0_n vss vss sky130_fd_pr__res_high_po w=0.35 l=313.2
xinvoff0_n off0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvoff0_p off0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvon0_n on0 off0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvon0_p on0 off0 von vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 1
xcbank1_p tank_p bank1_p sky130_fd_pr__cap_mim_m3_1 w=7.02 l=3.54
xcbank1_n tank_n bank1_n sky130_fd_pr__cap_mim_m3_1 w=7.02 l=3.54
xswitch1 bank1_p on1 bank1_n vss sky130_fd_pr__nfet_01v8 w=20.4 l=0.15 nf=4 ad=2.958 as=4.437 pd=21.56 ps=32.34
xbleed1_p bank1_p off1 vss sky130_fd_pr__res_high_po w=0.35 l=155.6
xbleed1_n bank1_n off1 vss sky130_fd_pr__res_high_po w=0.35 l=155.6
xpark1_p bank1_p vss vss sky130_fd_pr__res_high_po w=0.35 l=155.6
xpark1_n bank1_n vss vss sky130_fd_pr__res_high_po w=0.35 l=155.6
xinvoff1_n off1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvoff1_p off1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvon1_n on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvon1_p on1 off1 von vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2
xcbank2_p tank_p bank2_p sky130_fd_pr__cap_mim_m3_1 w=13.47 l=3.54
xcbank2_n tank_n bank2_n sky130_fd_pr__cap_mim_m3_1 w=13.47 l=3.54
xswitch2 bank2_p on2 bank2_n vss sky130_fd_pr__nfet_01v8 w=40.8 l=0.15 nf=8 ad=5.916 as=7.395 pd=43.12 ps=53.9
xbleed2_p bank2_p off2 vss sky130_fd_pr__res_high_po w=0.35 l=76.8
xbleed2_n bank2_n off2 vss sky130_fd_pr__res_high_po w=0.35 l=76.8
xpark2_p bank2_p vss vss sky130_fd_pr__res_high_po w=0.35 l=76.8
xpark2_n bank2_n vss vss sky130_fd_pr__res_high_po w=0.35 l=76.8
xinvoff2_n off2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvoff2_p off2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvon2_n on2 off2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvon2_p on2 off2 von vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3
xcbank3_p tank_p bank3_p sky130_fd_pr__cap_mim_m3_1 w=26.63 l=3.54
xcbank3_n tank_n bank3_n sky130_fd_pr__cap_mim_m3_1 w=26.63 l=3.54
xswitch3 bank3_p on3 bank3_n vss sky130_fd_pr__nfet_01v8 w=81.6 l=0.15 nf=16 ad=11.832 as=13.311 pd=86.24 ps=97.02
xbleed3_p bank3_p off3 vss sky130_fd_pr__res_high_po w=0.35 l=37.4
xbleed3_n bank3_n off3 vss sky130_fd_pr__res_high_po w=0.35 l=37.4
xpark3_p bank3_p vss vss sky130_fd_pr__res_high_po w=0.35 l=37.4
xpark3_n bank3_n vss vss sky130_fd_pr__res_high_po w=0.35 l=37.4
xinvoff3_n off3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvoff3_p off3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvon3_n on3 off3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvon3_p on3 off3 von vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 4
xcbank4_p tank_p bank4_p sky130_fd_pr__cap_mim_m3_1 w=53.04 l=3.54
xcbank4_n tank_n bank4_n sky130_fd_pr__cap_mim_m3_1 w=53.04 l=3.54
xswitch4 bank4_p on4 bank4_n vss sky130_fd_pr__nfet_01v8 w=163.2 l=0.15 nf=32 ad=23.664 as=25.143 pd=172.48 ps=183.26
xbleed4_p bank4_p off4 vss sky130_fd_pr__res_high_po w=0.35 l=17.8
xbleed4_n bank4_n off4 vss sky130_fd_pr__res_high_po w=0.35 l=17.8
xpark4_p bank4_p vss vss sky130_fd_pr__res_high_po w=0.35 l=17.8
xpark4_n bank4_n vss vss sky130_fd_pr__res_high_po w=0.35 l=17.8
xinvoff4_n off4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvoff4_p off4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvon4_n on4 off4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvon4_p on4 off4 von vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lcvco
