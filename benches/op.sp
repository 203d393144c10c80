operating point: headroom of every current source, switch overdrive and lo common mode
.include testbed.spice

* band 1 selected, prescaler on, reset code 13
vdd vdd 0 {vdd}
vmix vmix 0 {vdd}
xtb vdd vmix vdd 0 0 vdd lo_p lo_n div_out testbed
cdiv div_out 0 2f

.ic v(xtb.xgen.tank1_p)={vdd+0.02} v(xtb.xgen.tank1_n)={vdd-0.02}
.ic v(xtb.xgen.tank2_p)={vdd+0.02} v(xtb.xgen.tank2_n)={vdd-0.02}
.ic v(xtb.xgen.tank3_p)={vdd+0.02} v(xtb.xgen.tank3_n)={vdd-0.02}

* The dividers are symmetric, so a few mV on their master latches lets them leave the balanced
* point that a noiseless simulation would keep.
.ic v(xtb.xgen.xpre.xdiv1.m_p)={vdd-0.198} v(xtb.xgen.xpre.xdiv1.m_n)={vdd-0.202}
.ic v(xtb.xgen.xpre.xdiv2.m_p)={vdd-0.198} v(xtb.xgen.xpre.xdiv2.m_n)={vdd-0.202}

.control
* quiescent headroom (vds less vdsat) and current of every tail and sink
op
let hr_vco1 = @m.xtb.xgen.xvco1.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xtb.xgen.xvco1.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let id_vco1 = @m.xtb.xgen.xvco1.xtail.msky130_fd_pr__nfet_01v8[id]
let hr_vco2 = @m.xtb.xgen.xvco2.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xtb.xgen.xvco2.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let id_vco2 = @m.xtb.xgen.xvco2.xtail.msky130_fd_pr__nfet_01v8[id]
let hr_vco3 = @m.xtb.xgen.xvco3.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xtb.xgen.xvco3.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let id_vco3 = @m.xtb.xgen.xvco3.xtail.msky130_fd_pr__nfet_01v8[id]
let hr_comb1 = @m.xtb.xgen.xcore.xcomb.xtail1.msky130_fd_pr__nfet_01v8[vds] - @m.xtb.xgen.xcore.xcomb.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
let id_comb1 = @m.xtb.xgen.xcore.xcomb.xtail1.msky130_fd_pr__nfet_01v8[id]
let hr_comb2 = @m.xtb.xgen.xcore.xcomb.xtail2.msky130_fd_pr__nfet_01v8[vds] - @m.xtb.xgen.xcore.xcomb.xtail2.msky130_fd_pr__nfet_01v8[vdsat]
let id_comb2 = @m.xtb.xgen.xcore.xcomb.xtail2.msky130_fd_pr__nfet_01v8[id]
let hr_comb3 = @m.xtb.xgen.xcore.xcomb.xtail3.msky130_fd_pr__nfet_01v8[vds] - @m.xtb.xgen.xcore.xcomb.xtail3.msky130_fd_pr__nfet_01v8[vdsat]
let id_comb3 = @m.xtb.xgen.xcore.xcomb.xtail3.msky130_fd_pr__nfet_01v8[id]
let hr_fol_p = @m.xtb.xgen.xcore.xfol.xsink_p.msky130_fd_pr__nfet_01v8[vds] - @m.xtb.xgen.xcore.xfol.xsink_p.msky130_fd_pr__nfet_01v8[vdsat]
let id_fol_p = @m.xtb.xgen.xcore.xfol.xsink_p.msky130_fd_pr__nfet_01v8[id]
let hr_fol_n = @m.xtb.xgen.xcore.xfol.xsink_n.msky130_fd_pr__nfet_01v8[vds] - @m.xtb.xgen.xcore.xfol.xsink_n.msky130_fd_pr__nfet_01v8[vdsat]
let id_fol_n = @m.xtb.xgen.xcore.xfol.xsink_n.msky130_fd_pr__nfet_01v8[id]
let hr_div1_master = @m.xtb.xgen.xpre.xdiv1.xmtail.msky130_fd_pr__nfet_01v8[vds] - @m.xtb.xgen.xpre.xdiv1.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let id_div1_master = @m.xtb.xgen.xpre.xdiv1.xmtail.msky130_fd_pr__nfet_01v8[id]
let hr_div1_slave = @m.xtb.xgen.xpre.xdiv1.xstail.msky130_fd_pr__nfet_01v8[vds] - @m.xtb.xgen.xpre.xdiv1.xstail.msky130_fd_pr__nfet_01v8[vdsat]
let id_div1_slave = @m.xtb.xgen.xpre.xdiv1.xstail.msky130_fd_pr__nfet_01v8[id]
let hr_div2_master = @m.xtb.xgen.xpre.xdiv2.xmtail.msky130_fd_pr__nfet_01v8[vds] - @m.xtb.xgen.xpre.xdiv2.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let id_div2_master = @m.xtb.xgen.xpre.xdiv2.xmtail.msky130_fd_pr__nfet_01v8[id]
let hr_div2_slave = @m.xtb.xgen.xpre.xdiv2.xstail.msky130_fd_pr__nfet_01v8[vds] - @m.xtb.xgen.xpre.xdiv2.xstail.msky130_fd_pr__nfet_01v8[vdsat]
let id_div2_slave = @m.xtb.xgen.xpre.xdiv2.xstail.msky130_fd_pr__nfet_01v8[id]
let hr_lim1 = @m.xtb.xgen.xpre.xlim1.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xtb.xgen.xpre.xlim1.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let id_lim1 = @m.xtb.xgen.xpre.xlim1.xtail.msky130_fd_pr__nfet_01v8[id]
let hr_lim2 = @m.xtb.xgen.xpre.xlim2.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xtb.xgen.xpre.xlim2.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let id_lim2 = @m.xtb.xgen.xpre.xlim2.xtail.msky130_fd_pr__nfet_01v8[id]
let hr_lim3 = @m.xtb.xgen.xpre.xlim3.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xtb.xgen.xpre.xlim3.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let id_lim3 = @m.xtb.xgen.xpre.xlim3.xtail.msky130_fd_pr__nfet_01v8[id]
let hr_conv = @m.xtb.xgen.xpre.xconv.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xtb.xgen.xpre.xconv.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let id_conv = @m.xtb.xgen.xpre.xconv.xtail.msky130_fd_pr__nfet_01v8[id]
print hr_vco1 hr_vco2 hr_vco3 hr_comb1 hr_comb2 hr_comb3 hr_fol_p hr_fol_n hr_lim1 hr_lim2 hr_lim3 hr_div1_master hr_div1_slave hr_div2_master hr_div2_slave hr_conv
print id_vco1 id_vco2 id_vco3 id_comb1 id_comb2 id_comb3 id_fol_p id_fol_n id_lim1 id_lim2 id_lim3 id_div1_master id_div1_slave id_div2_master id_div2_slave id_conv
let lo_cm = (v(lo_p) + v(lo_n)) / 2
let comb_cm = (v(xtb.xgen.xcore.comb_p) + v(xtb.xgen.xcore.comb_n)) / 2
let vbs = v(xtb.xgen.vbs)
let vbc = v(xtb.xgen.vbc)
print lo_cm comb_cm vbs vbc
let vth_m1 = @m.xtb.xgen.xcore.xsw1.xm1_p.msky130_fd_pr__nfet_01v8_lvt[vth]

* Signal swing eats into that headroom, so the least tail and sink voltage over a
* settled window and the switch overdrive at the peak of its channel come from a
* short transient with band 1 running.
save v(lo_p) v(lo_n) v(xtb.xgen.xcore.xcomb.tail1) v(xtb.xgen.xcore.xsw1.sw_p) v(xtb.xgen.xcore.xsw1.gate1_p) v(xtb.xgen.vtail1)
tran 2p 8n 0 2p
meas tran lo_trough min v(lo_p) from=6n to=8n
meas tran lo_mean avg v(lo_p) from=6n to=8n
meas tran comb_tail_least min v(xtb.xgen.xcore.xcomb.tail1) from=6n to=8n
meas tran vco_tail_least min v(xtb.xgen.vtail1) from=6n to=8n
meas tran channel_peak max v(xtb.xgen.xcore.xsw1.sw_p) from=6n to=8n
meas tran gate_on min v(xtb.xgen.xcore.xsw1.gate1_p) from=6n to=8n
let overdrive_at_peak = gate_on - channel_peak - op1.vth_m1
print overdrive_at_peak
.endc
.end
