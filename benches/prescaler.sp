Prescaler division ratio, tail headroom and supply current

.include "../circuits/prescaler.spice"
.include reference_current.spice

.param fin_ghz=4.94
.param fin={fin_ghz*1e9}
.param vin_cm=0.6
* The run starts from the enabled operating point, so the dividers are running within 5 ns.
.param tsettle=5n
.param tstop={tsettle + 3.5*32/fin}
.param enable=1

* supplies
* The bias block has its own source, so that supply_ma is the prescaler's alone.
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
xref vddb ibias reference_current
xbias vddb 0 ibias nb_vco nb_buf nb_pre vbs vbc bias

* enable through 1 kohm
* The prescaler is enabled from the start, so that the latch imbalance below reaches the
* running dividers. While disabled the loads pull every latch node to vdd and any imbalance
* is lost. The off current comes from a second, short run with enable at 0.
ven en_src 0 {enable*vdd}
ren en_src pre_en 1k

* lo at its least swing: 300 mV pp differential, 0.075 V amplitude a side in antiphase
* about vin_cm, through 100 ohm a side. lo sits between 0.34 V (ss_hot) and 0.85 V
* (ff_cold). The input is AC coupled, so vin_cm only sets the DC across the coupling caps,
* and runs at 0.34 V (ss_hot) and 0.85 V (ff_cold) gave the same ratio and headroom.
vin_p sig_p 0 sin({vin_cm} 0.075 {fin})
vin_n sig_n 0 sin({vin_cm} -0.075 {fin})
rsrc_p sig_p in_p 100
rsrc_n sig_n in_n 100

xdut vdd 0 in_p in_n pre_en nb_pre div_out prescaler

* counter input, about 5 fF
xload div_out 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

* 4 mV of initial imbalance on each master latch
* Both dividers are symmetric, and a noiseless run could otherwise rest at the balanced point.
.ic v(xdut.xdiv1.m_p)={vdd-0.198} v(xdut.xdiv1.m_n)={vdd-0.202}
.ic v(xdut.xdiv2.m_p)={vdd-0.198} v(xdut.xdiv2.m_n)={vdd-0.202}

.csparam fin={fin}
.csparam tsettle={tsettle}
.csparam tstop={tstop}
.csparam half={vdd/2}
.csparam vin_cm={vin_cm}

.control
save v(div_out) v(sig_p) i(vsup)
save @m.xdut.xdiv1.xmtail.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdiv1.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xdiv1.xstail.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdiv1.xstail.msky130_fd_pr__nfet_01v8[vdsat]
let step = 1/(25*fin)
tran $&step $&tstop 0 $&step

* two output periods against 64 input periods, both after tsettle
* One lost or extra input edge reads as 31.5 or 32.5.
meas tran out_a when v(div_out)=$&half rise=1 td=$&tsettle
meas tran out_b when v(div_out)=$&half rise=3 td=$&tsettle
meas tran in_a when v(sig_p)=$&vin_cm rise=1 td=$&tsettle
meas tran in_b when v(sig_p)=$&vin_cm rise=65 td=$&tsettle
let ratio = ((out_b - out_a) / 2) / ((in_b - in_a) / 64)
print ratio

* least headroom (vds less vdsat) of the first divider's tails while dividing
let master = @m.xdut.xdiv1.xmtail.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdiv1.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let slave = @m.xdut.xdiv1.xstail.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdiv1.xstail.msky130_fd_pr__nfet_01v8[vdsat]
meas tran master_least min master from=$&tsettle to=$&tstop
meas tran slave_least min slave from=$&tsettle to=$&tstop
let tail_headroom_v = min(master_least, slave_least)
print tail_headroom_v

* current while dividing
meas tran isup_on avg i(vsup) from=$&tsettle to=$&tstop
let supply_ma = -isup_on * 1e3
print supply_ma

* current while disabled, over the second ns after a cold start
alterparam enable=0
reset
tran $&step 2n 0 $&step
meas tran isup_off avg i(vsup) from=1n to=2n
let off_ua = -isup_off * 1e6
print off_ua
.endc

.end
