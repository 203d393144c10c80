operating point: headroom of every current source, switch overdrive and lo common mode
.include ../circuits/hopgen.spice
.include mixer_quad.spice

* supplies and reference
vdd vdd 0 {vdd}
vmix vmix 0 {vdd}
vhigh high 0 {vdd}
iref vdd ibias 100u

* band 1 selected, prescaler on, reset code 13
rs1 sel1 high 1k
rs2 sel2 0 1k
rs3 sel3 0 1k
rcs1 cal_sel1 0 1k
rcs2 cal_sel2 0 1k
rcs3 cal_sel3 0 1k
rcb cal_busy 0 1k
rpe pre_en high 1k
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

.ic v(xgen.tank1_p)={vdd+0.02} v(xgen.tank1_n)={vdd-0.02}
.ic v(xgen.tank2_p)={vdd+0.02} v(xgen.tank2_n)={vdd-0.02}
.ic v(xgen.tank3_p)={vdd+0.02} v(xgen.tank3_n)={vdd-0.02}

.control
* quiescent headroom (vds less vdsat) and current of every tail and sink
op
let hr_vco1 = @m.xgen.xvco1.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xgen.xvco1.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let id_vco1 = @m.xgen.xvco1.xtail.msky130_fd_pr__nfet_01v8[id]
let hr_vco2 = @m.xgen.xvco2.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xgen.xvco2.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let id_vco2 = @m.xgen.xvco2.xtail.msky130_fd_pr__nfet_01v8[id]
let hr_vco3 = @m.xgen.xvco3.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xgen.xvco3.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let id_vco3 = @m.xgen.xvco3.xtail.msky130_fd_pr__nfet_01v8[id]
let hr_comb1 = @m.xgen.xcomb.xtail1.msky130_fd_pr__nfet_01v8[vds] - @m.xgen.xcomb.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
let id_comb1 = @m.xgen.xcomb.xtail1.msky130_fd_pr__nfet_01v8[id]
let hr_comb2 = @m.xgen.xcomb.xtail2.msky130_fd_pr__nfet_01v8[vds] - @m.xgen.xcomb.xtail2.msky130_fd_pr__nfet_01v8[vdsat]
let id_comb2 = @m.xgen.xcomb.xtail2.msky130_fd_pr__nfet_01v8[id]
let hr_comb3 = @m.xgen.xcomb.xtail3.msky130_fd_pr__nfet_01v8[vds] - @m.xgen.xcomb.xtail3.msky130_fd_pr__nfet_01v8[vdsat]
let id_comb3 = @m.xgen.xcomb.xtail3.msky130_fd_pr__nfet_01v8[id]
let hr_fol_p = @m.xgen.xfol.xsink_p.msky130_fd_pr__nfet_01v8[vds] - @m.xgen.xfol.xsink_p.msky130_fd_pr__nfet_01v8[vdsat]
let id_fol_p = @m.xgen.xfol.xsink_p.msky130_fd_pr__nfet_01v8[id]
let hr_fol_n = @m.xgen.xfol.xsink_n.msky130_fd_pr__nfet_01v8[vds] - @m.xgen.xfol.xsink_n.msky130_fd_pr__nfet_01v8[vdsat]
let id_fol_n = @m.xgen.xfol.xsink_n.msky130_fd_pr__nfet_01v8[id]
let hr_div1_master = @m.xgen.xpre.xdiv1.xmtail.msky130_fd_pr__nfet_01v8[vds] - @m.xgen.xpre.xdiv1.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let id_div1_master = @m.xgen.xpre.xdiv1.xmtail.msky130_fd_pr__nfet_01v8[id]
let hr_div1_slave = @m.xgen.xpre.xdiv1.xstail.msky130_fd_pr__nfet_01v8[vds] - @m.xgen.xpre.xdiv1.xstail.msky130_fd_pr__nfet_01v8[vdsat]
let id_div1_slave = @m.xgen.xpre.xdiv1.xstail.msky130_fd_pr__nfet_01v8[id]
let hr_div2_master = @m.xgen.xpre.xdiv2.xmtail.msky130_fd_pr__nfet_01v8[vds] - @m.xgen.xpre.xdiv2.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let id_div2_master = @m.xgen.xpre.xdiv2.xmtail.msky130_fd_pr__nfet_01v8[id]
let hr_div2_slave = @m.xgen.xpre.xdiv2.xstail.msky130_fd_pr__nfet_01v8[vds] - @m.xgen.xpre.xdiv2.xstail.msky130_fd_pr__nfet_01v8[vdsat]
let id_div2_slave = @m.xgen.xpre.xdiv2.xstail.msky130_fd_pr__nfet_01v8[id]
let hr_conv = @m.xgen.xpre.xconv.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xgen.xpre.xconv.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let id_conv = @m.xgen.xpre.xconv.xtail.msky130_fd_pr__nfet_01v8[id]
print hr_vco1 hr_vco2 hr_vco3 hr_comb1 hr_comb2 hr_comb3 hr_fol_p hr_fol_n hr_div1_master hr_div1_slave hr_div2_master hr_div2_slave hr_conv
print id_vco1 id_vco2 id_vco3 id_comb1 id_comb2 id_comb3 id_fol_p id_fol_n id_div1_master id_div1_slave id_div2_master id_div2_slave id_conv
let lo_cm = (v(lo_p) + v(lo_n)) / 2
let comb_cm = (v(xgen.comb_p) + v(xgen.comb_n)) / 2
let vbs = v(xgen.vbs)
let vbc = v(xgen.vbc)
print lo_cm comb_cm vbs vbc
let vth_m1 = @m.xgen.xsw1.xm1_p.msky130_fd_pr__nfet_01v8_lvt[vth]

* Signal swing eats into that headroom, so the least tail and sink voltage over a
* settled window and the switch overdrive at the peak of its channel come from a
* short transient with band 1 running.
save v(lo_p) v(lo_n) v(xgen.xcomb.tail1) v(xgen.xsw1.sw_p) v(xgen.xsw1.gate1_p) v(xgen.xvco1.tail)
tran 2p 8n 0 2p
meas tran lo_trough min v(lo_p) from=6n to=8n
meas tran lo_mean avg v(lo_p) from=6n to=8n
meas tran comb_tail_least min v(xgen.xcomb.tail1) from=6n to=8n
meas tran vco_tail_least min v(xgen.xvco1.tail) from=6n to=8n
meas tran channel_peak max v(xgen.xsw1.sw_p) from=6n to=8n
meas tran gate_on min v(xgen.xsw1.gate1_p) from=6n to=8n
let overdrive_at_peak = gate_on - channel_peak - op1.vth_m1
print overdrive_at_peak
.endc
.end
