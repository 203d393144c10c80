* prescaler: divide-by-32 for calibration, 3.0 to 4.94 GHz in

.include "cml_limiter.spice"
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
* the local diode keeps the charge of 540 um of tail gates off nb_pre.
* 50 uA from nb_pre at 25 uA/um
xrefin refd nb_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefsw pref pre_en refd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet mirror 1:4 at 3.1 uA/um
* The diode still takes 1.26 V at ss_cold. Low density keeps pref near 0.36 V there, so
* that xrefin stays saturated.
xrefpd pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrefpm tail pref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
* 200 uA at 12.5 uA/um
* Every tail runs at this density, so that its vdsat stays near 0.2 V at ss_hot.
xrefdio tail tail vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* While disabled, the pfet gates are pulled up at once and the tail gates grounded.
* Left alone, pref creeps up on subthreshold current and the mirrors draw 0.2 mA for
* tens of ns.
xrefup pref pre_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailoff tail off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock common mode
* A replica clock device at its balanced density (31 uA/um) on a resistor, so that every
* pair biased at cm keeps about the resistor's drop across its tail. The drop is 0.49 V
* at tt because the low resistor corner takes 15% off it, and the first divider's tails
* still need 0.1 V over vdsat at ss, 85 C with low resistors.
* 200 uA, because cm has to charge 1.1 pF of coupling caps after pre_en (98% within
* 40 ns at ss_cold)
xcmpm cm pref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xcmrep cm cm cms vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.15 nf=2 ad=0.93 as=1.86 pd=6.98 ps=13.96
* 2.45 kohm, 0.49 V at 200 uA
xcmres cms vss vss sky130_fd_pr__res_high_po w=1.41 l=9.42
* 50 fF bypass
xcmcap cm vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* cm is grounded while disabled, so that the coupling caps settle within a few ns.
xcmoff cm off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input coupling
* 150 fF against about 50 fF at the limiter input, so about 3/4 of lo reaches it
xcin_p in_p lim_p sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xcin_n in_n lim_n sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
* 10 kohm, a corner near 100 MHz
xrin_p lim_p cm vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xrin_n lim_n cm vss sky130_fd_pr__res_high_po w=0.69 l=20.1

* limiter
* Three stages of 1.25, 1.0 and 1.25 mA, with 0.7, 0.5 and 0.5 V of swing, so that
* 300 mV pp of lo switches the first divider fully at 3.0 GHz. With a weaker clock the
* divider runs at its own rate (near 8.5 GHz of input at ss_hot) and counts wrong.
xlim1 vdd vss lim_p lim_n l1_p l1_n tail cml_limiter wtail=100 wpair=24 rwid=2.85 rlen=3.66
xlim2 vdd vss l1_p l1_n l2_p l2_n tail cml_limiter wtail=80 wpair=24 rwid=2.85 rlen=3.13
xlim3 vdd vss l2_p l2_n l3_p l3_n tail cml_limiter wtail=100 wpair=24 rwid=2.85 rlen=2.25

* first divider clock, 200 fF and 10 kohm down to the common mode
xc1_p l3_p ck1_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_n l3_n ck1_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr1_p ck1_p cm vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xr1_n ck1_n cm vss sky130_fd_pr__res_high_po w=0.69 l=20.1

* first divider, 1.25 mA a latch
xdiv1 vdd vss ck1_p ck1_n d1_p d1_n tail cml_div2 wtail=100 wclk=20 wtrack=20 whold=24 rwid=5.73 rlen=4.97

* second divider, 0.75 mA a latch
* Its clock is AC coupled down to the common mode, since the first divider's output sits
* near vdd and would leave the tail no headroom. 100 fF and 10 kohm.
xc2_p d1_p ck2_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc2_n d1_n ck2_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xr2_p ck2_p cm vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xr2_n ck2_n cm vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xdiv2 vdd vss ck2_p ck2_n d2_p d2_n tail cml_div2 wtail=60 wclk=12 wtrack=16 whold=20 rwid=2.85 rlen=4.63

* CMOS levels and three TSPC stages
* The converter input is AC coupled down to the common mode as well, 100 fF and 10 kohm.
* At ss_cold its pfet mirror takes 1.1 V, which leaves no room under a pair whose gates
* sit near vdd.
xc3_p d2_p ck3_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc3_n d2_n ck3_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xr3_p ck3_p cm vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xr3_n ck3_n cm vss sky130_fd_pr__res_high_po w=0.69 l=20.1
* While disabled, clk3 and every stage output rest low.
xconv vdd vss ck3_p ck3_n clk3 tail pre_en cml2cmos
xtspc1 vdd vss clk3 q1 off tspc_div2
xtspc2 vdd vss q1 q2 off tspc_div2
xtspc3 vdd vss q2 q3 off tspc_div2

* output buffer for the counter's wiring
xo1p qb q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1n qb q3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo2p div_out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2n div_out qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58


* estimated wire loads until the prescaler is drawn, at 0.1 fF/um on a cell of about 60 by 40 um
* CML nets between stages, 50 um each
cw_lim_p lim_p vss 5f
cw_lim_n lim_n vss 5f
cw_l1_p l1_p vss 5f
cw_l1_n l1_n vss 5f
cw_l2_p l2_p vss 5f
cw_l2_n l2_n vss 5f
cw_l3_p l3_p vss 5f
cw_l3_n l3_n vss 5f
cw_ck1_p ck1_p vss 5f
cw_ck1_n ck1_n vss 5f
cw_d1_p d1_p vss 5f
cw_d1_n d1_n vss 5f
cw_ck2_p ck2_p vss 5f
cw_ck2_n ck2_n vss 5f
cw_d2_p d2_p vss 5f
cw_d2_n d2_n vss 5f
cw_ck3_p ck3_p vss 5f
cw_ck3_n ck3_n vss 5f
* CMOS nets, 30 um each
cw_clk3 clk3 vss 3f
cw_q1 q1 vss 3f
cw_q2 q2 vss 3f
cw_q3 q3 vss 3f
cw_qb qb vss 3f
cw_off off vss 3f
* tail, common-mode and reference lines along every stage, 200 um each
cw_tail tail vss 20f
cw_cm cm vss 20f
cw_pref pref vss 20f
.ends prescaler
