core bench: switches, combiner and follower fed by the three carriers, each band selected in turn, into the mixer quad
.include ../circuits/hopcore.spice
.include ../circuits/bias.spice
.include mixer_quad.spice
.include reference_current.spice

vdd vdd 0 {vdd}
xref vdd ibias reference_current
xbias vdd 0 ibias nb_vco nb_buf nb_pre vbs vbc bias

* core, its own supply read through vcore
vcore vdd vdd_core 0
xcore vdd_core 0 feed1_p feed1_n feed2_p feed2_n feed3_p feed3_n sel1 sel2 sel3
+ cal_sel1 cal_sel2 cal_sel3 cal_busy vbs vbc nb_buf lo_p lo_n hopcore
xmix vdd 0 lo_p lo_n mixer_quad

* tank amplitudes
* Amplitude a side, a quarter of the differential peak to peak of the selected tank
* that the osc bench prints (tank1_vpp to tank3_vpp, code 13, with the 4 mA tails). Each supply
* and temperature takes the least of the corners run there (ss_cold and ss_cold_lowrc
* at 1.62 V, -40 C; ss_hot, ss_hot_lowrc and ff_hot_highrc at 1.62 V, 85 C; ff_cold
* and ff_cold_highrc at 1.98 V, -40 C).
*
*   supply, temperature   least at          tank pp differential (V)   amplitude a side (V)
*   1.62 V, -40 C         ss_cold           2.374  2.059  1.802        0.594  0.515  0.450
*   1.62 V, 85 C          ff_hot_highrc     2.175  1.877  1.632        0.544  0.469  0.408
*   1.80 V, 27 C          tt                2.671  2.336  2.074        0.668  0.584  0.519
*   1.98 V, -40 C         ff_cold_highrc    2.578  2.244  1.988        0.645  0.561  0.497
.func amp1(t) {vdd < 1.7 ? (t < 0 ? 0.594 : 0.544) : (vdd < 1.9 ? 0.668 : 0.645)}
.func amp2(t) {vdd < 1.7 ? (t < 0 ? 0.515 : 0.469) : (vdd < 1.9 ? 0.584 : 0.561)}
.func amp3(t) {vdd < 1.7 ? (t < 0 ? 0.450 : 0.408) : (vdd < 1.9 ? 0.519 : 0.497)}

* tanks
* Each side is a sine about vdd, antiphase on the two sides, behind half the tank's
* resistance at resonance (Q w L = 569, 497 and 440 ohm differential at Q = 10). The
* sources are behavioural only to read the temperature.
bt1p tank1_p 0 v = {vdd} + amp1(temper) * sin(2 * pi * 3.432e9 * time)
bt1n tank1_n 0 v = {vdd} - amp1(temper) * sin(2 * pi * 3.432e9 * time)
bt2p tank2_p 0 v = {vdd} + amp2(temper) * sin(2 * pi * 3.96e9 * time)
bt2n tank2_n 0 v = {vdd} - amp2(temper) * sin(2 * pi * 3.96e9 * time)
bt3p tank3_p 0 v = {vdd} + amp3(temper) * sin(2 * pi * 4.488e9 * time)
bt3n tank3_n 0 v = {vdd} - amp3(temper) * sin(2 * pi * 4.488e9 * time)
rt1p tank1_p feed1_p 285
rt1n tank1_n feed1_n 285
rt2p tank2_p feed2_p 248
rt2n tank2_n feed2_n 248
rt3p tank3_p feed3_p 220
rt3n tank3_n feed3_n 220

* wire loads on the core's ports, 60 um of feed and 150 um of lo
cf1p feed1_p 0 6f
cf1n feed1_n 0 6f
cf2p feed2_p 0 6f
cf2n feed2_n 0 6f
cf3p feed3_p 0 6f
cf3n feed3_n 0 6f
clop lo_p 0 15f
clon lo_n 0 15f

* selects
* Band 1 from the start, band 2 from 15 ns and band 3 from 30 ns, each with 100 ps
* edges through 1 kohm. The calibration inputs are held low.
vs1 s1 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
vs2 s2 0 pwl(0 0 15n 0 15.1n {vdd} 30n {vdd} 30.1n 0)
vs3 s3 0 pwl(0 0 30n 0 30.1n {vdd})
rs1 s1 sel1 1k
rs2 s2 sel2 1k
rs3 s3 sel3 1k
rcs1 cal_sel1 0 1k
rcs2 cal_sel2 0 1k
rcs3 cal_sel3 0 1k
rcb cal_busy 0 1k

.control
save v(lo_p) v(lo_n) i(vcore)
tran 2p 45n 0 2p
let lo = v(lo_p) - v(lo_n)
meas tran core_current avg i(vcore) from=3n to=15n
let core_ma = 1e3 * core_current
print core_ma
set wr_singlescale
set wr_vecnames
wrdata core.txt lo
.endc
.end
