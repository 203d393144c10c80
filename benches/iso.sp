isolation: each band selected in turn at the reset code, output spectrum of each settled dwell
.include ../circuits/hopgen.spice
.include mixer_quad.spice

* supplies and reference
vdd vdd 0 {vdd}
vmix vmix 0 {vdd}
iref vdd ibias 100u

* band selects through 1 kohm with 100 ps edges
vs1 s1 0 pwl(0 {vdd} 28n {vdd} 28.1n 0)
vs2 s2 0 pwl(0 0 28n 0 28.1n {vdd} 48n {vdd} 48.1n 0)
vs3 s3 0 pwl(0 0 48n 0 48.1n {vdd})
rs1 s1 sel1 1k
rs2 s2 sel2 1k
rs3 s3 sel3 1k

* calibration inputs idle, prescaler off
rcs1 cal_sel1 0 1k
rcs2 cal_sel2 0 1k
rcs3 cal_sel3 0 1k
rcb cal_busy 0 1k
rpe pre_en 0 1k

* reset code 13 (01101) on every bank
vhigh high 0 {vdd}
rc10 code1_0 high 1k
rc11 code1_1 0 1k
rc12 code1_2 high 1k
rc13 code1_3 high 1k
rc14 code1_4 0 1k
rc20 code2_0 high 1k
rc21 code2_1 0 1k
rc22 code2_2 high 1k
rc23 code2_3 high 1k
rc24 code2_4 0 1k
rc30 code3_0 high 1k
rc31 code3_1 0 1k
rc32 code3_2 high 1k
rc33 code3_3 high 1k
rc34 code3_4 0 1k

xgen vdd 0 ibias sel1 sel2 sel3 cal_sel1 cal_sel2 cal_sel3 cal_busy
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ code3_0 code3_1 code3_2 code3_3 code3_4 pre_en lo_p lo_n div_out hopgen
xmix vmix 0 lo_p lo_n mixer_quad
cdiv div_out 0 2f

* A small imbalance on each tank starts the oscillators within the first dwell.
.ic v(xgen.tank1_p)={vdd+0.02} v(xgen.tank1_n)={vdd-0.02}
.ic v(xgen.tank2_p)={vdd+0.02} v(xgen.tank2_n)={vdd-0.02}
.ic v(xgen.tank3_p)={vdd+0.02} v(xgen.tank3_n)={vdd-0.02}

.tran 2p 68n 0 2p
.control
save v(lo_p) v(lo_n) v(xgen.tank1_p) v(xgen.tank1_n) v(xgen.tank2_p) v(xgen.tank2_n) v(xgen.tank3_p) v(xgen.tank3_n)
run
set wr_singlescale
set wr_vecnames
let lo = v(lo_p) - v(lo_n)
let tank1 = v(xgen.tank1_p) - v(xgen.tank1_n)
let tank2 = v(xgen.tank2_p) - v(xgen.tank2_n)
let tank3 = v(xgen.tank3_p) - v(xgen.tank3_n)
wrdata iso.txt lo tank1 tank2 tank3
.endc
.end
