* hopgen: carrier hop generator core
* The leaf blocks come from their own files (or their extraction), which the deck supplies.
.include coil.spice
.include prescaler.spice

.subckt hopgen vdd vss ibias sel1 sel2 sel3 cal_sel1 cal_sel2 cal_sel3 cal_busy
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ code3_0 code3_1 code3_2 code3_3 code3_4 pre_en lo_p lo_n div_out

* bias
xbias vdd vss ibias nb_vco nb_buf nb_pre vbs vbc bias

* oscillators on their coils
xcoil1 tank1_p tank1_n vdd coil l=2.7n f0=3.432g q=10
xcoil2 tank2_p tank2_n vdd coil l=2.03n f0=3.96g q=10
xcoil3 tank3_p tank3_n vdd coil l=1.577n f0=4.488g q=10
xvco1 vdd vss tank1_p tank1_n nb_vco code1_0 code1_1 code1_2 code1_3 code1_4 lcvco
xvco2 vdd vss tank2_p tank2_n nb_vco code2_0 code2_1 code2_2 code2_3 code2_4 lcvco
xvco3 vdd vss tank3_p tank3_n nb_vco code3_0 code3_1 code3_2 code3_3 code3_4 lcvco

* series-shunt switches
xsw1 vdd vss feed1_p feed1_n sw1_p sw1_n sel1 cal_sel1 cal_busy vbs hopswitch
xsw2 vdd vss feed2_p feed2_n sw2_p sw2_n sel2 cal_sel2 cal_busy vbs hopswitch
xsw3 vdd vss feed3_p feed3_n sw3_p sw3_n sel3 cal_sel3 cal_busy vbs hopswitch

* buffer
xcomb vdd vss sw1_p sw1_n sw2_p sw2_n sw3_p sw3_n comb_p comb_n nb_buf vbc combiner
xfol vdd vss comb_p comb_n lo_p lo_n nb_buf follower

* prescaler
xpre vdd vss lo_p lo_n pre_en nb_pre div_out prescaler

* Estimated wire loads on the ports of the cells that are drawn (hopswitch, combiner, follower).
* They stay out of those cells' own schematics, which must hold kit devices only for LVS, and go
* once the extracted core replaces the schematics. Wires are taken at 0.1 fF/um of metal 2 to 4.
xwires tank1_p tank1_n tank2_p tank2_n tank3_p tank3_n feed1_p feed1_n feed2_p feed2_n feed3_p feed3_n
+ sw1_p sw1_n sw2_p sw2_n sw3_p sw3_n vss branch_wires

* combiner to follower, 30 um
cwcp comb_p vss 3f
cwcn comb_n vss 3f

* follower to mixer and prescaler, 150 um
cwlp lo_p vss 15f
cwln lo_n vss 15f
.ends hopgen

.subckt branch_wires tank1_p tank1_n tank2_p tank2_n tank3_p tank3_n feed1_p feed1_n feed2_p feed2_n feed3_p feed3_n
+ sw1_p sw1_n sw2_p sw2_n sw3_p sw3_n vss
* tank to switch, 60 um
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

* switch to combiner, 100 um
cws1p sw1_p vss 10f
cws1n sw1_n vss 10f
cws2p sw2_p vss 10f
cws2n sw2_n vss 10f
cws3p sw3_p vss 10f
cws3n sw3_n vss 10f

* Neighbouring branch outputs run side by side for about 20 um at 2 um spacing.
* The two sides of a branch see the same coupling, so most of it is common mode.
cx12p sw1_p sw2_p 0.5f
cx12n sw1_n sw2_n 0.5f
cx23p sw2_p sw3_p 0.5f
cx23n sw2_n sw3_n 0.5f
.ends branch_wires
