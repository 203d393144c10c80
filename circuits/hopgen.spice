* hopgen: carrier hop generator core
* The leaf blocks and the core come from their own files (or their extraction), which the deck supplies.
.include coil.spice
.include prescaler.spice

.subckt hopgen vdd vss ibias sel1 sel2 sel3 cal_sel1 cal_sel2 cal_sel3 cal_busy
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ code3_0 code3_1 code3_2 code3_3 code3_4 pre_en lo_p lo_n div_out

* bias
xbias vdd vss ibias nb_vco nb_buf nb_pre vbs vbc bias

* oscillators on their coils
xcoil1 tank1_p tank1_n vdd coil l=2.64n f0=3.432g q=10
xcoil2 tank2_p tank2_n vdd coil l=1.996n f0=3.96g q=10
xcoil3 tank3_p tank3_n vdd coil l=1.56n f0=4.488g q=10
xvco1 vdd vss tank1_p tank1_n nb_vco code1_0 code1_1 code1_2 code1_3 code1_4 lcvco
xvco2 vdd vss tank2_p tank2_n nb_vco code2_0 code2_1 code2_2 code2_3 code2_4 lcvco
xvco3 vdd vss tank3_p tank3_n nb_vco code3_0 code3_1 code3_2 code3_3 code3_4 lcvco

* series-shunt switches, combiner and follower: the drawn core
xcore vdd vss feed1_p feed1_n feed2_p feed2_n feed3_p feed3_n sel1 sel2 sel3 cal_sel1 cal_sel2 cal_sel3
+ cal_busy vbs vbc nb_buf lo_p lo_n hopcore

* prescaler
xpre vdd vss lo_p lo_n pre_en nb_pre div_out prescaler

* Estimated wire loads on the core's outer ports only: inside it, the extraction carries the
* wiring. Wires are taken at 0.1 fF/um of metal 2 to 4.
xwires tank1_p tank1_n tank2_p tank2_n tank3_p tank3_n feed1_p feed1_n feed2_p feed2_n feed3_p feed3_n
+ vss feed_wires

* follower to mixer and prescaler, 150 um
cwlp lo_p vss 15f
cwln lo_n vss 15f
.ends hopgen

.subckt feed_wires tank1_p tank1_n tank2_p tank2_n tank3_p tank3_n feed1_p feed1_n feed2_p feed2_n feed3_p feed3_n vss
* tank to core, 60 um
rfeed1p tank1_p feed1_p 0.5
rfeed1n tank1_n feed1_n 0.5
rfeed2p tank2_p feed2_p 0.5
rfeed2n tank2_n feed2_n 0.5
rfeed3p tank3_p feed3_p 0.5
rfeed3n tank3_n feed3_n 0.5
cwt1p feed1_p vss 6f
cwt1n feed1_n vss 6f
cwt2p feed2_p vss 6f
cwt2n feed2_n vss 6f
cwt3p feed3_p vss 6f
cwt3n feed3_n vss 6f
.ends feed_wires
