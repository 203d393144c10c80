isolation: each band selected in turn at the reset code, output spectrum of each settled dwell
.include testbed.spice

vdd vdd 0 {vdd}
vmix vmix 0 {vdd}

* band selects with 100 ps edges, prescaler off
vs1 s1 0 pwl(0 {vdd} 17n {vdd} 17.1n 0)
vs2 s2 0 pwl(0 0 17n 0 17.1n {vdd} 33n {vdd} 33.1n 0)
vs3 s3 0 pwl(0 0 33n 0 33.1n {vdd})
xtb vdd vmix s1 s2 s3 0 lo_p lo_n div_out testbed
cdiv div_out 0 2f

* Each tank starts 0.2 V a side off balance, near its final swing, so that the first dwell
* settles within 4 ns.
.ic v(xtb.xgen.tank1_p)={vdd+0.2} v(xtb.xgen.tank1_n)={vdd-0.2}
.ic v(xtb.xgen.tank2_p)={vdd+0.2} v(xtb.xgen.tank2_n)={vdd-0.2}
.ic v(xtb.xgen.tank3_p)={vdd+0.2} v(xtb.xgen.tank3_n)={vdd-0.2}

* 3 ps steps give about 75 points a cycle at 4.5 GHz. 2 ps moved the isolation by 0.04 dB at tt
* and took half as long again.
.tran 3p 49n 0 3p
.control
save v(lo_p) v(lo_n) v(xtb.xgen.tank1_p) v(xtb.xgen.tank1_n) v(xtb.xgen.tank2_p) v(xtb.xgen.tank2_n) v(xtb.xgen.tank3_p) v(xtb.xgen.tank3_n)
run
set wr_singlescale
set wr_vecnames
let lo = v(lo_p) - v(lo_n)
let tank1 = v(xtb.xgen.tank1_p) - v(xtb.xgen.tank1_n)
let tank2 = v(xtb.xgen.tank2_p) - v(xtb.xgen.tank2_n)
let tank3 = v(xtb.xgen.tank3_p) - v(xtb.xgen.tank3_n)
wrdata iso.txt lo tank1 tank2 tank3
.endc
.end
