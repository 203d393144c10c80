oscillator bench: start-up at code 31, then amplitude and frequency of each oscillator selected and deselected at code 13
.include ../circuits/hopgen.spice
.include mixer_quad.spice
.include reference_current.spice

* supplies, each coil on its own source to read the oscillator current
vdd vdd 0 {vdd}
vmix vmix 0 {vdd}
vosc1 vdd_osc1 0 {vdd}
vosc2 vdd_osc2 0 {vdd}
vosc3 vdd_osc3 0 {vdd}
xref vdd ibias reference_current

xbias vdd 0 ibias nb_vco nb_buf nb_pre vbs vbc bias

* oscillators
xcoil1 tank1_p tank1_n vdd_osc1 coil l=2.64n f0=3.432g q=10
xcoil2 tank2_p tank2_n vdd_osc2 coil l=1.996n f0=3.96g q=10
xcoil3 tank3_p tank3_n vdd_osc3 coil l=1.56n f0=4.488g q=10
xvco1 vdd 0 tank1_p tank1_n vtail1 nb_vco code1_0 code1_1 code1_2 code1_3 code1_4 lcvco
xvco2 vdd 0 tank2_p tank2_n vtail2 nb_vco code2_0 code2_1 code2_2 code2_3 code2_4 lcvco
xvco3 vdd 0 tank3_p tank3_n vtail3 nb_vco code3_0 code3_1 code3_2 code3_3 code3_4 lcvco

* the core, which loads them
xcore vdd 0 feed1_p feed1_n feed2_p feed2_n feed3_p feed3_n sel1 sel2 sel3 cal_sel1 cal_sel2 cal_sel3
+ cal_busy vbs vbc nb_buf lo_p lo_n hopcore
xmix vmix 0 lo_p lo_n mixer_quad

* wire loads and well junctions, as in the generator's netlist
xloads tank1_p tank1_n tank2_p tank2_n tank3_p tank3_n feed1_p feed1_n feed2_p feed2_n feed3_p feed3_n
+ lo_p lo_n vbs vtail1 vtail2 vtail3 vdd 0 port_loads

* hop = 0 for the start-up run, 1 for the hop sequence
.param hop = 0

* bank bits through 1 kohm, code 31 for the start-up run and 13 for the hops
vbit0 bit0 0 {vdd}
vbit1 bit1 0 {vdd*(1-hop)}
vbit2 bit2 0 {vdd}
vbit3 bit3 0 {vdd}
vbit4 bit4 0 {vdd*(1-hop)}
rc10 bit0 code1_0 1k
rc11 bit1 code1_1 1k
rc12 bit2 code1_2 1k
rc13 bit3 code1_3 1k
rc14 bit4 code1_4 1k
rc20 bit0 code2_0 1k
rc21 bit1 code2_1 1k
rc22 bit2 code2_2 1k
rc23 bit3 code2_3 1k
rc24 bit4 code2_4 1k
rc30 bit0 code3_0 1k
rc31 bit1 code3_1 1k
rc32 bit2 code3_2 1k
rc33 bit3 code3_3 1k
rc34 bit4 code3_4 1k

* selects through 1 kohm with 100 ps edges, all low for the start-up run
* Band 1 is selected from 0.5 ns, band 2 from 8 ns and band 3 from 14 ns. The third
* dwell selects band 3 through the calibration path, and sel2 stays high there to
* show that the drivers ignore sel while cal_busy is asserted.
vs1 s1 0 pwl(0 0 0.5n 0 0.6n {hop*vdd} 8n {hop*vdd} 8.1n 0)
vs2 s2 0 pwl(0 0 8n 0 8.1n {hop*vdd})
vcs3 cs3 0 pwl(0 0 14n 0 14.1n {hop*vdd})
vcb cb 0 pwl(0 0 14n 0 14.1n {hop*vdd})
rs1 s1 sel1 1k
rs2 s2 sel2 1k
rs3 sel3 0 1k
rcs1 cal_sel1 0 1k
rcs2 cal_sel2 0 1k
rcs3 cs3 cal_sel3 1k
rcb cb cal_busy 1k

* 1 mV of imbalance on every tank
.ic v(tank1_p)={vdd+0.5m} v(tank1_n)={vdd-0.5m}
.ic v(tank2_p)={vdd+0.5m} v(tank2_n)={vdd-0.5m}
.ic v(tank3_p)={vdd+0.5m} v(tank3_n)={vdd-0.5m}

.control
save v(vdd) v(tank1_p) v(tank1_n) v(tank2_p) v(tank2_n) v(tank3_p) v(tank3_n)
+ i(vosc1) i(vosc2) i(vosc3)
+ v(xcore.xsw1.gate1_p) v(xcore.xsw1.gate3) v(xcore.xsw1.gate2) v(xcore.xsw2.gate1_p) v(xcore.xsw2.gate3) v(xcore.xsw2.gate2)
+ v(xcore.xsw3.gate1_p) v(xcore.xsw3.gate3) v(xcore.xsw3.gate2)

* start-up at code 31 with every switch off
* Code 31 has the least loop gain. The coil loss is a series resistance, so Rp
* grows with the square of frequency and is lowest at the bottom of the bank,
* where every bank switch is also on and adds its own loss. Band 3 has the
* smallest coil and the lowest Rp of the three (about 370 ohm differential).
* The deselected state adds the shunt loss through the tap.
tran 3p 12n 0 3p
let tank1 = v(tank1_p) - v(tank1_n)
let tank2 = v(tank2_p) - v(tank2_n)
let tank3 = v(tank3_p) - v(tank3_n)
let mag1 = abs(tank1)
let mag2 = abs(tank2)
let mag3 = abs(tank3)
meas tran early1 pp tank1 from=8n to=10n
meas tran early2 pp tank2 from=8n to=10n
meas tran early3 pp tank3 from=8n to=10n
meas tran settled1 pp tank1 from=10n to=12n
meas tran settled2 pp tank2 from=10n to=12n
meas tran settled3 pp tank3 from=10n to=12n
let level1 = 0.45 * settled1
let level2 = 0.45 * settled2
let level3 = 0.45 * settled3
meas tran start1 when mag1=$&level1 rise=1
meas tran start2 when mag2=$&level2 rise=1
meas tran start3 when mag3=$&level3 rise=1
let startup_ns = 1e9 * max(start1, max(start2, start3))

* A tank that still grows in the last 4 ns gives no start-up figure, so the row
* fails instead of taking 90% of an amplitude that is not final. The 4 mA tails start
* every tank within about 8 ns, so 12 ns is enough.
let drift = max(abs(settled1 - early1) / settled1, max(abs(settled2 - early2) / settled2, abs(settled3 - early3) / settled3))
if drift < 0.02
  print startup_ns
else
  echo "start-up not settled by 12 ns"
end

* hop sequence at code 13
alterparam hop = 1
reset
tran 3p 20n 0 3p
let tank1 = v(tank1_p) - v(tank1_n)
let tank2 = v(tank2_p) - v(tank2_n)
let tank3 = v(tank3_p) - v(tank3_n)
let supply = v(vdd)

* amplitude and period over the last 2 ns of each dwell
meas tran amp1_dwell1 pp tank1 from=6n to=8n
meas tran per1_dwell1 trig tank1 val=0 td=6n rise=1 targ tank1 val=0 td=6n rise=6
meas tran amp2_dwell1 pp tank2 from=6n to=8n
meas tran per2_dwell1 trig tank2 val=0 td=6n rise=1 targ tank2 val=0 td=6n rise=6
meas tran amp3_dwell1 pp tank3 from=6n to=8n
meas tran per3_dwell1 trig tank3 val=0 td=6n rise=1 targ tank3 val=0 td=6n rise=6
meas tran amp1_dwell2 pp tank1 from=12n to=14n
meas tran per1_dwell2 trig tank1 val=0 td=12n rise=1 targ tank1 val=0 td=12n rise=6
meas tran amp2_dwell2 pp tank2 from=12n to=14n
meas tran per2_dwell2 trig tank2 val=0 td=12n rise=1 targ tank2 val=0 td=12n rise=6
meas tran amp3_dwell2 pp tank3 from=12n to=14n
meas tran per3_dwell2 trig tank3 val=0 td=12n rise=1 targ tank3 val=0 td=12n rise=6
meas tran amp1_dwell3 pp tank1 from=18n to=20n
meas tran per1_dwell3 trig tank1 val=0 td=18n rise=1 targ tank1 val=0 td=18n rise=6
meas tran amp2_dwell3 pp tank2 from=18n to=20n
meas tran per2_dwell3 trig tank2 val=0 td=18n rise=1 targ tank2 val=0 td=18n rise=6
meas tran amp3_dwell3 pp tank3 from=18n to=20n
meas tran per3_dwell3 trig tank3 val=0 td=18n rise=1 targ tank3 val=0 td=18n rise=6

* selected against deselected, worst of the two deselected dwells
let change1 = max(abs(amp1_dwell1 - amp1_dwell2), abs(amp1_dwell1 - amp1_dwell3)) / amp1_dwell1
let step1 = max(abs(per1_dwell1 - per1_dwell2), abs(per1_dwell1 - per1_dwell3)) / per1_dwell1
let change2 = max(abs(amp2_dwell2 - amp2_dwell1), abs(amp2_dwell2 - amp2_dwell3)) / amp2_dwell2
let step2 = max(abs(per2_dwell2 - per2_dwell1), abs(per2_dwell2 - per2_dwell3)) / per2_dwell2
let change3 = max(abs(amp3_dwell3 - amp3_dwell1), abs(amp3_dwell3 - amp3_dwell2)) / amp3_dwell3
let step3 = max(abs(per3_dwell3 - per3_dwell1), abs(per3_dwell3 - per3_dwell2)) / per3_dwell3
let amplitude_change_pct = 100 * max(change1, max(change2, change3))
let freq_step_pct = 100 * max(step1, max(step2, step3))

* selected frequencies and tank amplitudes, for information
let freq1_mhz = 5e-6 / per1_dwell1
let freq2_mhz = 5e-6 / per2_dwell2
let freq3_mhz = 5e-6 / per3_dwell3
let tank1_vpp = amp1_dwell1
let tank2_vpp = amp2_dwell2
let tank3_vpp = amp3_dwell3

* oscillator currents in the last dwell
meas tran osc1_current avg i(vosc1) from=18n to=20n
meas tran osc2_current avg i(vosc2) from=18n to=20n
meas tran osc3_current avg i(vosc3) from=18n to=20n
let osc1_ma = -1e3 * osc1_current
let osc2_ma = -1e3 * osc2_current
let osc3_ma = -1e3 * osc3_current

* gate edges, 10 to 90% of the supply
* Each edge is looked for only after its own select edge, so RF ripple on a gate that
* has just switched can't be taken for the next edge.
meas tran vsupply find supply at=1n
let low = 0.1 * vsupply
let high = 0.9 * vsupply
meas tran edge1 trig v(xcore.xsw1.gate1_p) val=$&low rise=1 td=0.5n targ v(xcore.xsw1.gate1_p) val=$&high rise=1 td=0.5n
meas tran edge2 trig v(xcore.xsw1.gate1_p) val=$&high fall=1 td=8n targ v(xcore.xsw1.gate1_p) val=$&low fall=1 td=8n
meas tran edge3 trig v(xcore.xsw1.gate3) val=$&high fall=1 td=0.5n targ v(xcore.xsw1.gate3) val=$&low fall=1 td=0.5n
meas tran edge4 trig v(xcore.xsw1.gate3) val=$&low rise=1 td=8n targ v(xcore.xsw1.gate3) val=$&high rise=1 td=8n
meas tran edge5 trig v(xcore.xsw1.gate2) val=$&high fall=1 td=0.5n targ v(xcore.xsw1.gate2) val=$&low fall=1 td=0.5n
meas tran edge6 trig v(xcore.xsw1.gate2) val=$&low rise=1 td=8n targ v(xcore.xsw1.gate2) val=$&high rise=1 td=8n
meas tran edge7 trig v(xcore.xsw2.gate1_p) val=$&low rise=1 td=8n targ v(xcore.xsw2.gate1_p) val=$&high rise=1 td=8n
meas tran edge8 trig v(xcore.xsw2.gate1_p) val=$&high fall=1 td=14n targ v(xcore.xsw2.gate1_p) val=$&low fall=1 td=14n
meas tran edge9 trig v(xcore.xsw2.gate3) val=$&high fall=1 td=8n targ v(xcore.xsw2.gate3) val=$&low fall=1 td=8n
meas tran edge10 trig v(xcore.xsw2.gate3) val=$&low rise=1 td=14n targ v(xcore.xsw2.gate3) val=$&high rise=1 td=14n
meas tran edge11 trig v(xcore.xsw3.gate1_p) val=$&low rise=1 td=14n targ v(xcore.xsw3.gate1_p) val=$&high rise=1 td=14n
meas tran edge12 trig v(xcore.xsw3.gate3) val=$&high fall=1 td=14n targ v(xcore.xsw3.gate3) val=$&low fall=1 td=14n
let gate_tau_ps = 1e12 * max(edge1, max(edge2, max(edge3, max(edge4, max(edge5, max(edge6, max(edge7, max(edge8, max(edge9, max(edge10, max(edge11, edge12))))))))))) / ln(9)

print amplitude_change_pct freq_step_pct gate_tau_ps
print freq1_mhz freq2_mhz freq3_mhz tank1_vpp tank2_vpp tank3_vpp osc1_ma osc2_ma osc3_ma
.endc
.end
