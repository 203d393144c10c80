* hopgen: carrier hop generator core
* The leaf blocks and the core come from their own files (or their extraction), which the deck supplies.
.include coil.spice
.include prescaler.spice

* Corner scaling of the kit's isolated p-well junction without its series resistor, the same
* capacitance as the kit's resistive version (the configuration includes the model). The resistive
* version gives these wells a series resistance of a few pico-ohm, and the oscillators' transient
* stops on a time step too small with it.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj / 3.8945e-4}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}

.subckt hopgen vdd vss ibias sel1 sel2 sel3 cal_sel1 cal_sel2 cal_sel3 cal_busy
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ code3_0 code3_1 code3_2 code3_3 code3_4 pre_en lo_p lo_n div_out

* bias
xbias vdd vss ibias nb_vco nb_buf nb_pre vbs vbc bias

* oscillators on their coils
xcoil1 tank1_p tank1_n vdd coil l=2.64n f0=3.432g q=10
xcoil2 tank2_p tank2_n vdd coil l=1.996n f0=3.96g q=10
xcoil3 tank3_p tank3_n vdd coil l=1.56n f0=4.488g q=10
xvco1 vdd vss tank1_p tank1_n vtail1 nb_vco code1_0 code1_1 code1_2 code1_3 code1_4 lcvco
xvco2 vdd vss tank2_p tank2_n vtail2 nb_vco code2_0 code2_1 code2_2 code2_3 code2_4 lcvco
xvco3 vdd vss tank3_p tank3_n vtail3 nb_vco code3_0 code3_1 code3_2 code3_3 code3_4 lcvco

* series-shunt switches, combiner and follower: the drawn core
xcore vdd vss feed1_p feed1_n feed2_p feed2_n feed3_p feed3_n sel1 sel2 sel3 cal_sel1 cal_sel2 cal_sel3
+ cal_busy vbs vbc nb_buf lo_p lo_n hopcore

* prescaler
xpre vdd vss lo_p lo_n pre_en nb_pre div_out prescaler

* Estimated wire loads on the leads between blocks, and the isolated wells' junctions, which
* Magic's extraction leaves out. Inside the core the extraction carries the wiring.
xloads tank1_p tank1_n tank2_p tank2_n tank3_p tank3_n feed1_p feed1_n feed2_p feed2_n feed3_p feed3_n
+ lo_p lo_n vbs vtail1 vtail2 vtail3 vdd vss port_loads
.ends hopgen

.subckt port_loads tank1_p tank1_n tank2_p tank2_n tank3_p tank3_n feed1_p feed1_n feed2_p feed2_n
+ feed3_p feed3_n lo_p lo_n vbs tail1 tail2 tail3 vdd vss
* Wires are taken at 0.1 fF/um of metal 2 to 5.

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

* tank pins to the coil, 100 um on the top metal
cwc1p tank1_p vss 10f
cwc1n tank1_n vss 10f
cwc2p tank2_p vss 10f
cwc2n tank2_n vss 10f
cwc3p tank3_p vss 10f
cwc3n tank3_n vss 10f

* follower to mixer and prescaler, 150 um
cwlp lo_p vss 15f
cwln lo_n vss 15f

xcorewells lo_p lo_n vbs vdd core_wells
xpairwells tail1 tail2 tail3 vdd pair_wells
.ends port_loads

* Junctions of the isolated p-wells to their deep n-well, at vdd, with the drawn area (um^2) and
* perimeter (um) of each well
.subckt core_wells lo_p lo_n vbs vdd
* follower wells, one on each lo side
dfol_p lo_p vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=78.42 pj=36.9
dfol_n lo_n vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=78.42 pj=36.9
* each switch's M1 and M3 well and its M2 well, three of each, all at vbs
dswitch vbs vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=443.76 pj=156.12
dshunt vbs vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=82.17 pj=70.86
.ends core_wells

* the cross-coupled pairs' wells, each on its own tail
.subckt pair_wells tail1 tail2 tail3 vdd
dpair1 tail1 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=127.49 pj=45.38
dpair2 tail2 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=127.49 pj=45.38
dpair3 tail3 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=127.49 pj=45.38
.ends pair_wells
