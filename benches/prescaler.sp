Prescaler division ratio and supply current

.include "../circuits/prescaler.spice"

.param fin_ghz=4.94
.param fin={fin_ghz*1e9}
* The tails settle within 20 ns of pre_en and the clock common mode within about 30 ns.
.param tsettle=40n
.param tstop={tsettle + 7*32/fin}

* supplies
* The bias block has its own source, so that supply_ma is the prescaler's alone.
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
ibias_src vddb ibias 100u
xbias vddb 0 ibias nb_vco nb_buf nb_pre vbs vbc bias

* enable, 100 ps edge through 1 kohm
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_src pre_en 1k

* lo at its least swing, 300 mV pp differential at 0.6 V, 100 ohm a side
vin_p sig_p 0 sin(0.6 0.15 {fin})
vin_n sig_n 0 sin(0.6 -0.15 {fin})
rsrc_p sig_p in_p 100
rsrc_n sig_n in_n 100

xdut vdd 0 in_p in_n pre_en nb_pre div_out prescaler

* counter input, about 5 fF
xload div_out 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

.save v(div_out) v(sig_p) v(sig_n) i(vsup)
.tran {1/(25*fin)} {tstop} 0 {1/(25*fin)}

* four output periods against forty input periods, both after tsettle
.meas tran out_a when v(div_out)={vdd/2} rise=1 td={tsettle}
.meas tran out_b when v(div_out)={vdd/2} rise=5 td={tsettle}
.meas tran in_a when v(sig_p)=0.6 rise=1 td={tsettle}
.meas tran in_b when v(sig_p)=0.6 rise=41 td={tsettle}
.meas tran ratio param='((out_b-out_a)/4)/((in_b-in_a)/40)'
.meas tran isup avg i(vsup) from={tsettle} to={tstop}
.meas tran supply_ma param='-isup*1000'

.end
