* testbed: the core at the reset code, fed as on the chip and loaded by the mixer quad

.include ../circuits/hopgen.spice
.include mixer_quad.spice

* Selects and pre_en arrive on s1, s2, s3 and enable, each through 1 kohm. The
* calibration inputs idle low, every bank holds code 13 (01101) through 1 kohm, and
* the mixer quad has its own supply so that it stays out of the core's power.
.subckt testbed vdd vmix s1 s2 s3 enable lo_p lo_n div_out
iref vdd ibias 100u
rs1 s1 sel1 1k
rs2 s2 sel2 1k
rs3 s3 sel3 1k
rpe enable pre_en 1k
rcs1 cal_sel1 0 1k
rcs2 cal_sel2 0 1k
rcs3 cal_sel3 0 1k
rcb cal_busy 0 1k
rone high vdd 1k
rzero low 0 1k
xgen vdd 0 ibias sel1 sel2 sel3 cal_sel1 cal_sel2 cal_sel3 cal_busy
+ high low high high low high low high high low high low high high low
+ pre_en lo_p lo_n div_out hopgen
xmix vmix 0 lo_p lo_n mixer_quad
cdiv div_out 0 2f
.ends testbed
