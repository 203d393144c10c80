* prescaler: divide-by-32 for calibration, 3.0 to 4.94 GHz in

.include "cml_div2.spice"
.include "cml2cmos.spice"
.include "tspc_div2.spice"

.subckt prescaler vdd vss in_p in_n pre_en nb_pre div_out

* enable
* off is the complement of pre_en, for gates that must conduct while disabled
xenp off pre_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn off pre_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* local tail reference
* The enable switches the reference current, not the mirror line. A pass gate on the line
* settles far too slowly at ss_cold, where neither of its devices is well on near 1 V, and
* the local diode keeps the charge of 200 um of tail gates off nb_pre.
* 50 uA from nb_pre at 25 uA/um
xrefin refd nb_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefsw pref pre_en refd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet mirror 1:2, L of 0.5 for matching
xrefpd pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefpm tail pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 100 uA at 25 uA/um, the nb_pre density again
xrefdio tail tail vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* While disabled, the pfet gates are pulled up at once and the tail gates grounded.
* Left alone, pref creeps up on subthreshold current and the mirrors draw 0.2 mA for
* tens of ns.
xrefup pref pre_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailoff tail off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock common mode
* A replica clock device at its balanced density (25 uA/um) on 0.4 V of resistor. The
* tails keep 0.27 to 0.34 V over the corners, since the replica tracks the clock pair.
xcmpm cm pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmrep cm cm cms vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 kohm
xcmres cms vss vss sky130_fd_pr__res_high_po w=1 l=11.1
* 50 fF bypass
xcmcap cm vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* input coupling
* 150 fF, which passes about 0.22 of the 0.30 V pp a side at tt
xcin_p in_p ck1_p sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xcin_n in_n ck1_n sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
* 10 kohm, a corner near 100 MHz
xrin_p ck1_p cm vss sky130_fd_pr__res_high_po w=1 l=29.6
xrin_n ck1_n cm vss sky130_fd_pr__res_high_po w=1 l=29.6

* first divider, 1.25 mA a latch
xdiv1 vdd vss ck1_p ck1_n d1_p d1_n tail cml_div2 wtail=50 wclk=20 wtrack=20 whold=24 rwid=4 rlen=3.1

* second divider, 0.75 mA a latch
* Its clock is AC coupled down to the common mode, since the first divider's output sits
* near vdd and would leave the tail no headroom. 100 fF and 10 kohm.
xc2_p d1_p ck2_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc2_n d1_n ck2_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xr2_p ck2_p cm vss sky130_fd_pr__res_high_po w=1 l=29.6
xr2_n ck2_n cm vss sky130_fd_pr__res_high_po w=1 l=29.6
xdiv2 vdd vss ck2_p ck2_n d2_p d2_n tail cml_div2 wtail=30 wclk=12 wtrack=16 whold=20 rwid=2 rlen=2.9

* CMOS levels and three TSPC stages
* While disabled, clk3 and every stage output rest low.
xconv vdd vss d2_p d2_n clk3 tail pre_en cml2cmos
xtspc1 vdd vss clk3 q1 off tspc_div2
xtspc2 vdd vss q1 q2 off tspc_div2
xtspc3 vdd vss q2 q3 off tspc_div2

* output buffer for the counter's wiring
xo1p qb q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1n qb q3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo2p div_out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2n div_out qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends prescaler
