* lcvco: cross-coupled LC oscillator with a 5-bit switched MIM bank

.subckt lcvco vdd vss tank_p tank_n tail nb_vco b0 b1 b2 b3 b4

* cross-coupled pair
* 48 um for start-up in about 5 ns at ss_hot (band 3, code 31)
* The pair sits in its own p-well in deep n-well, with the well tied to the tail, so
* the layout must draw the deep n-well and tie it to vdd. The tanks reach vdd plus
* their peak (2.7 V at ff_cold), and a body at vss would see that from drain and gate.
* The two halves are drawn interdigitated in one row with a dummy finger at each end,
* whose every terminal is on the tail, so LVS drops them.
xpair_p tank_p tank_n tail tail sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xpair_n tank_n tank_p tail tail sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* tail
* 144 um for about 4.4 mA at tt from nb_vco's 30 uA/um. The tank swing is
* current-limited at 1.62 V and 85 C, and the buffer's swing there follows it. The
* tail drain sits near 0.9 V, well above the reference diode, so the mirror gives a
* little more than its ratio.
xtail tail nb_vco vss vss sky130_fd_pr__nfet_01v8 w=144 l=0.5 nf=16 ad=20.88 as=23.49 pd=148.64 ps=167.22

* fixed cap
* Two halves of four units each, one with its top plate on tank_p and one on tank_n,
* so both tank nodes see the same bottom plate. Sized on the extraction, so that code 13
* lands on the carrier at tt with the oscillator selected and the drawn wiring in.
xcfix_p tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=4.84 l=5.04 m=4
xcfix_n tank_n tank_p sky130_fd_pr__cap_mim_m3_1 w=4.84 l=5.04 m=4

* bank
* Each bit is a MIM pair into a switch across the pair, so the differential step is
* half of one MIM less its off-state share. Bit k has 2^k units a side, each side an
* array beside its switch. The unit widths are trimmed on the extraction. The bleed and
* park resistors load every bank node alike, which takes a larger share of the small
* bits' off state, so bits 0 and 1 have wider units. With several bits on, the low bits
* add a little less than their sum, so bits 3 and 4 are trimmed to keep the steps where
* they turn on, from codes 7 and 15, close to the others. Switch widths scale with the
* bit to keep the on-state Q of every bit near 40 at 4.5 GHz, each with an odd number of
* fingers so that both bank nodes get the same number of columns.

* bank bias
* Each switch node has two equal resistors, one to the inverted bit and one to vss.
* An off switch then sits near half of vdd, so the bank node's swing stays below
* 1.95 V against the grounded gate and body, and above vss. An on switch's nodes go
* to 0 V. Each resistor is twice the length that settling alone would need, so the
* two in parallel settle a code change in about 5 ns. They are drawn as straight
* stripes in series (eight for bit 0), which LVS compares as one length.

* gate rail
* The on gates are driven from about 0.92 of vdd (1.66 V at tt), not vdd. An on
* switch's channel carries the tank's common mode at twice the carrier, and its gate
* follows through the channel capacitance by up to 60 mV, which took the gate above
* vdd. The divider draws about 40 uA. 3.2 pF held the dip to about 0.15 V when bit 4
* turns on. The drawn capacitor is larger, 4.7 pF, because it covers the bank resistors,
* and its top plate is on vss.
xrail_top vdd von vss sky130_fd_pr__res_high_po w=0.35 l=2.7
xrail_bottom von vss vss sky130_fd_pr__res_high_po w=0.35 l=42.33
xcrail vss von sky130_fd_pr__cap_mim_m3_1 w=14.79 l=13.2 m=12

* bit 0
xcbank0_p tank_p bank0_p sky130_fd_pr__cap_mim_m3_1 w=3.53 l=3.54 m=1
xcbank0_n tank_n bank0_n sky130_fd_pr__cap_mim_m3_1 w=3.53 l=3.54 m=1
xswitch0 bank0_p on0 bank0_n vss sky130_fd_pr__nfet_01v8 w=10.2 l=0.15 nf=3 ad=1.972 as=1.972 pd=14.76 ps=14.76
xbleed0_p bank0_p off0 vss sky130_fd_pr__res_high_po w=0.35 l=313.2
xbleed0_n bank0_n off0 vss sky130_fd_pr__res_high_po w=0.35 l=313.2
xpark0_p bank0_p vss vss sky130_fd_pr__res_high_po w=0.35 l=313.2
xpark0_n bank0_n vss vss sky130_fd_pr__res_high_po w=0.35 l=313.2
xinvoff0_n off0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvoff0_p off0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvon0_n on0 off0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvon0_p on0 off0 von vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 1
xcbank1_p tank_p bank1_p sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.54 m=2
xcbank1_n tank_n bank1_n sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.54 m=2
xswitch1 bank1_p on1 bank1_n vss sky130_fd_pr__nfet_01v8 w=20.4 l=0.15 nf=5 ad=3.5496 as=3.5496 pd=26.22 ps=26.22
xbleed1_p bank1_p off1 vss sky130_fd_pr__res_high_po w=0.35 l=156.6
xbleed1_n bank1_n off1 vss sky130_fd_pr__res_high_po w=0.35 l=156.6
xpark1_p bank1_p vss vss sky130_fd_pr__res_high_po w=0.35 l=156.6
xpark1_n bank1_n vss vss sky130_fd_pr__res_high_po w=0.35 l=156.6
xinvoff1_n off1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvoff1_p off1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvon1_n on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvon1_p on1 off1 von vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2
xcbank2_p tank_p bank2_p sky130_fd_pr__cap_mim_m3_1 w=3.135 l=3.54 m=4
xcbank2_n tank_n bank2_n sky130_fd_pr__cap_mim_m3_1 w=3.135 l=3.54 m=4
xswitch2 bank2_p on2 bank2_n vss sky130_fd_pr__nfet_01v8 w=40.77 l=0.15 nf=9 ad=6.5685 as=6.5685 pd=48.2 ps=48.2
xbleed2_p bank2_p off2 vss sky130_fd_pr__res_high_po w=0.35 l=78.3
xbleed2_n bank2_n off2 vss sky130_fd_pr__res_high_po w=0.35 l=78.3
xpark2_p bank2_p vss vss sky130_fd_pr__res_high_po w=0.35 l=78.3
xpark2_n bank2_n vss vss sky130_fd_pr__res_high_po w=0.35 l=78.3
xinvoff2_n off2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvoff2_p off2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvon2_n on2 off2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvon2_p on2 off2 von vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3
xcbank3_p tank_p bank3_p sky130_fd_pr__cap_mim_m3_1 w=3.08 l=3.54 m=8
xcbank3_n tank_n bank3_n sky130_fd_pr__cap_mim_m3_1 w=3.08 l=3.54 m=8
xswitch3 bank3_p on3 bank3_n vss sky130_fd_pr__nfet_01v8 w=81.63 l=0.15 nf=9 ad=13.1515 as=13.1515 pd=93.6 ps=93.6
xbleed3_p bank3_p off3 vss sky130_fd_pr__res_high_po w=0.35 l=37.38
xbleed3_n bank3_n off3 vss sky130_fd_pr__res_high_po w=0.35 l=37.38
xpark3_p bank3_p vss vss sky130_fd_pr__res_high_po w=0.35 l=37.38
xpark3_n bank3_n vss vss sky130_fd_pr__res_high_po w=0.35 l=37.38
xinvoff3_n off3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvoff3_p off3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvon3_n on3 off3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvon3_p on3 off3 von vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 4
xcbank4_p tank_p bank4_p sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.54 m=16
xcbank4_n tank_n bank4_n sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.54 m=16
xswitch4 bank4_p on4 bank4_n vss sky130_fd_pr__nfet_01v8 w=163.2 l=0.15 nf=17 ad=25.056 as=25.056 pd=178.02 ps=178.02
xbleed4_p bank4_p off4 vss sky130_fd_pr__res_high_po w=0.35 l=17.8
xbleed4_n bank4_n off4 vss sky130_fd_pr__res_high_po w=0.35 l=17.8
xpark4_p bank4_p vss vss sky130_fd_pr__res_high_po w=0.35 l=17.8
xpark4_n bank4_n vss vss sky130_fd_pr__res_high_po w=0.35 l=17.8
xinvoff4_n off4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvoff4_p off4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvon4_n on4 off4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvon4_p on4 off4 von vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lcvco
