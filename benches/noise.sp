Phase noise estimate of the three oscillators at code 13, from .noise at the balanced operating point
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
* estimate. A short transient gives each tank's frequency and swing with all three selected, and the
* noise analysis at the balanced operating point gives each tank's noise, in all and from the coil's
* own loss, over 8% either side of its carrier. benches/phase_noise.py turns them into phase noise.

.include ../circuits/hopgen.spice
.include mixer_quad.spice
.include reference_current.spice

vdd vdd 0 {vdd}
xref vdd ibias reference_current
xbias vdd 0 ibias nb_vco nb_buf nb_pre vbs vbc bias

* oscillators at code 13, all three selected
vset set 0 {vdd}
xcoil1 p1 n1 vdd coil l=2.64n f0=3.432g q=10
xcoil2 p2 n2 vdd coil l=1.996n f0=3.96g q=10
xcoil3 p3 n3 vdd coil l=1.56n f0=4.488g q=10
xvco1 vdd 0 p1 n1 vtail1 nb_vco set 0 set set 0 lcvco
xvco2 vdd 0 p2 n2 vtail2 nb_vco set 0 set set 0 lcvco
xvco3 vdd 0 p3 n3 vtail3 nb_vco set 0 set set 0 lcvco
xloads p1 n1 p2 n2 p3 n3 feed1_p feed1_n feed2_p feed2_n feed3_p feed3_n
+ lo_p lo_n vbs vtail1 vtail2 vtail3 vdd 0 port_loads
xcore vdd 0 feed1_p feed1_n feed2_p feed2_n feed3_p feed3_n set set set 0 0 0 0 vbs vbc nb_buf lo_p lo_n
+ hopcore
xmix vdd 0 lo_p lo_n mixer_quad

.ic v(p1)={vdd+0.2} v(n1)={vdd-0.2} v(p2)={vdd+0.2} v(n2)={vdd-0.2}
.ic v(p3)={vdd+0.2} v(n3)={vdd-0.2}

* .noise needs an input with an AC value, which this one gives away from the circuit
vprobe probe 0 dc 0 ac 1
rprobe probe 0 1k

* the temperature, which the corner sets, read through a behavioural source
bkelvin kelvin 0 v = temper + 273.15

.control
save v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(kelvin)
tran 3p 7n 0 3p
set wr_singlescale
set wr_vecnames
let tank1 = v(p1) - v(n1)
let tank2 = v(p2) - v(n2)
let tank3 = v(p3) - v(n3)
let kelvin = v(kelvin)
wrdata tanks.txt tank1 tank2 tank3 kelvin
delete all
op
noise v(p1, n1) vprobe lin 5 3.16e9 3.71e9 1
setplot previous
wrdata noise1.txt onoise_spectrum onoise_r.xcoil1.rhalf_p onoise_r.xcoil1.rhalf_n
noise v(p2, n2) vprobe lin 5 3.64e9 4.28e9 1
setplot previous
wrdata noise2.txt onoise_spectrum onoise_r.xcoil2.rhalf_p onoise_r.xcoil2.rhalf_n
noise v(p3, n3) vprobe lin 5 4.13e9 4.85e9 1
setplot previous
wrdata noise3.txt onoise_spectrum onoise_r.xcoil3.rhalf_p onoise_r.xcoil3.rhalf_n
.endc
.end
