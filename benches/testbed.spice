* testbed: the core fed as on the chip and loaded by the mixer quad

.include ../circuits/hopgen.spice
.include mixer_quad.spice
.include reference_current.spice

* one bit of a bank code, 1 or 0
.func bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}

* Selects and pre_en arrive on s1, s2, s3 and enable, each through 1 kohm. The
* calibration inputs idle low, each bank holds its code through 1 kohm (13, the
* reset code, unless given), and the mixer quad has its own supply so that it stays
* out of the core's power. The bench loads div_out.
.subckt testbed vdd vmix s1 s2 s3 enable lo_p lo_n div_out code1=13 code2=13 code3=13
xref vdd ibias reference_current
rs1 s1 sel1 1k
rs2 s2 sel2 1k
rs3 s3 sel3 1k
rpe enable pre_en 1k
rcs1 cal_sel1 0 1k
rcs2 cal_sel2 0 1k
rcs3 cal_sel3 0 1k
rcb cal_busy 0 1k

* bank codes
vb10 b10 0 {vdd * bit(code1, 1)}
vb11 b11 0 {vdd * bit(code1, 2)}
vb12 b12 0 {vdd * bit(code1, 4)}
vb13 b13 0 {vdd * bit(code1, 8)}
vb14 b14 0 {vdd * bit(code1, 16)}
vb20 b20 0 {vdd * bit(code2, 1)}
vb21 b21 0 {vdd * bit(code2, 2)}
vb22 b22 0 {vdd * bit(code2, 4)}
vb23 b23 0 {vdd * bit(code2, 8)}
vb24 b24 0 {vdd * bit(code2, 16)}
vb30 b30 0 {vdd * bit(code3, 1)}
vb31 b31 0 {vdd * bit(code3, 2)}
vb32 b32 0 {vdd * bit(code3, 4)}
vb33 b33 0 {vdd * bit(code3, 8)}
vb34 b34 0 {vdd * bit(code3, 16)}
rc10 b10 code1_0 1k
rc11 b11 code1_1 1k
rc12 b12 code1_2 1k
rc13 b13 code1_3 1k
rc14 b14 code1_4 1k
rc20 b20 code2_0 1k
rc21 b21 code2_1 1k
rc22 b22 code2_2 1k
rc23 b23 code2_3 1k
rc24 b24 code2_4 1k
rc30 b30 code3_0 1k
rc31 b31 code3_1 1k
rc32 b32 code3_2 1k
rc33 b33 code3_3 1k
rc34 b34 code3_4 1k

xgen vdd 0 ibias sel1 sel2 sel3 cal_sel1 cal_sel2 cal_sel3 cal_busy
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ code3_0 code3_1 code3_2 code3_3 code3_4 pre_en lo_p lo_n div_out hopgen
xmix vmix 0 lo_p lo_n mixer_quad
.ends testbed
