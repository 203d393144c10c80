* hopcore: the drawn core, three series-shunt switches, the combiner and the follower

.subckt hopcore vdd vss feed1_p feed1_n feed2_p feed2_n feed3_p feed3_n
+ sel1 sel2 sel3 cal_sel1 cal_sel2 cal_sel3 cal_busy vbs vbc nb_buf lo_p lo_n

xsw1 vdd vss feed1_p feed1_n sw1_p sw1_n sel1 cal_sel1 cal_busy vbs hopswitch
xsw2 vdd vss feed2_p feed2_n sw2_p sw2_n sel2 cal_sel2 cal_busy vbs hopswitch
xsw3 vdd vss feed3_p feed3_n sw3_p sw3_n sel3 cal_sel3 cal_busy vbs hopswitch

xcomb vdd vss sw1_p sw1_n sw2_p sw2_n sw3_p sw3_n comb_p comb_n nb_buf vbc combiner
xfol vdd vss comb_p comb_n lo_p lo_n nb_buf follower

.ends hopcore
