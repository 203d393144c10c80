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

* One run. Every tank starts up from 1 mV at code 31 with every switch off, and at 10 ns the
* banks step to code 13 and band 1 is selected. Nothing is read at code 13 before 20.5 ns,
* because nb_vco moves by a few mV as the oscillators start and settles back with about 8 ns
* at tt and 15 ns at ss_cold, and the swing follows it by up to 1.5%. The start-up does the
* first part of that settling.

* bank bits through 1 kohm, code 31 and then 13
vbit0 bit0 0 {vdd}
vbit1 bit1 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vbit2 bit2 0 {vdd}
vbit3 bit3 0 {vdd}
vbit4 bit4 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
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

* selects through 1 kohm with 100 ps edges
* Dwells of bands 1, 2, 3 and 1 end at 21.5, 24.5, 27.5 and 30.5 ns, and the first holds the
* lead-in. The third selects band 3 through the calibration path, where sel2 is still high and
* then falls, to show that the drivers ignore sel while cal_busy is asserted. Bands 2 and 3 then
* have a deselected dwell on either side of their selected one, and band 1 has its two
* deselected dwells between its two selected ones.
vs1 s1 0 pwl(0 0 10n 0 10.1n {vdd} 21.5n {vdd} 21.6n 0 27.5n 0 27.6n {vdd})
vs2 s2 0 pwl(0 0 21.5n 0 21.6n {vdd} 26n {vdd} 26.1n 0)
vcs3 cs3 0 pwl(0 0 24.5n 0 24.6n {vdd} 27.5n {vdd} 27.6n 0)
vcb cb 0 pwl(0 0 24.5n 0 24.6n {vdd} 27.5n {vdd} 27.6n 0)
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
+ v(xcore.xsw1_gate1_p) v(xcore.xsw1_gate3) v(xcore.xsw1_gate2) v(xcore.xsw2_gate1_p) v(xcore.xsw2_gate3)
+ v(xcore.xsw3_gate1_p) v(xcore.xsw3_gate3)

tran 3p 30.5n 0 3p
let tank1 = v(tank1_p) - v(tank1_n)
let tank2 = v(tank2_p) - v(tank2_n)
let tank3 = v(tank3_p) - v(tank3_n)

* start-up at code 31 with every switch off
* Code 31 has the least loop gain. The coil loss is a series resistance, so Rp
* grows with the square of frequency and is lowest at the bottom of the bank,
* where every bank switch is also on and adds its own loss. Band 3 has the
* smallest coil and the lowest Rp of the three (about 370 ohm differential).
* The deselected state adds the shunt loss through the tap.
let mag1 = abs(tank1)
let mag2 = abs(tank2)
let mag3 = abs(tank3)
meas tran early1 pp tank1 from=6n to=8n
meas tran early2 pp tank2 from=6n to=8n
meas tran early3 pp tank3 from=6n to=8n
meas tran settled1 pp tank1 from=8n to=10n
meas tran settled2 pp tank2 from=8n to=10n
meas tran settled3 pp tank3 from=8n to=10n
let level1 = 0.45 * settled1
let level2 = 0.45 * settled2
let level3 = 0.45 * settled3
meas tran start1 when mag1=$&level1 rise=1
meas tran start2 when mag2=$&level2 rise=1
meas tran start3 when mag3=$&level3 rise=1
let startup_ns = 1e9 * max(start1, max(start2, start3))

* A tank that still grows in the 4 ns before the code step gives no start-up figure,
* so the row fails instead of taking 90% of an amplitude that is not final. The 4 mA
* tails start every tank within about 5 ns.
let drift = max(abs(settled1 - early1) / settled1, max(abs(settled2 - early2) / settled2, abs(settled3 - early3) / settled3))
if drift < 0.02
  print startup_ns
else
  echo "start-up not settled by 10 ns"
end

* hops at code 13
let supply = v(vdd)

* amplitude over the last 1 ns of each dwell, and the period of three cycles from 1.5 ns
* before its end
meas tran amp1_dwell0 pp tank1 from=20.5n to=21.5n
meas tran amp2_dwell0 pp tank2 from=20.5n to=21.5n
meas tran amp3_dwell0 pp tank3 from=20.5n to=21.5n
meas tran per1_dwell0 trig tank1 val=0 td=20n rise=1 targ tank1 val=0 td=20n rise=4
meas tran per2_dwell0 trig tank2 val=0 td=20n rise=1 targ tank2 val=0 td=20n rise=4
meas tran amp1_dwell1 pp tank1 from=23.5n to=24.5n
meas tran amp2_dwell1 pp tank2 from=23.5n to=24.5n
meas tran amp3_dwell1 pp tank3 from=23.5n to=24.5n
meas tran per1_dwell1 trig tank1 val=0 td=23n rise=1 targ tank1 val=0 td=23n rise=4
meas tran per2_dwell1 trig tank2 val=0 td=23n rise=1 targ tank2 val=0 td=23n rise=4
meas tran per3_dwell1 trig tank3 val=0 td=23n rise=1 targ tank3 val=0 td=23n rise=4
meas tran amp1_dwell2 pp tank1 from=26.5n to=27.5n
meas tran amp2_dwell2 pp tank2 from=26.5n to=27.5n
meas tran amp3_dwell2 pp tank3 from=26.5n to=27.5n
meas tran per1_dwell2 trig tank1 val=0 td=26n rise=1 targ tank1 val=0 td=26n rise=4
meas tran per2_dwell2 trig tank2 val=0 td=26n rise=1 targ tank2 val=0 td=26n rise=4
meas tran per3_dwell2 trig tank3 val=0 td=26n rise=1 targ tank3 val=0 td=26n rise=4
meas tran amp1_dwell3 pp tank1 from=29.5n to=30.5n
meas tran amp2_dwell3 pp tank2 from=29.5n to=30.5n
meas tran amp3_dwell3 pp tank3 from=29.5n to=30.5n
meas tran per1_dwell3 trig tank1 val=0 td=29n rise=1 targ tank1 val=0 td=29n rise=4
meas tran per3_dwell3 trig tank3 val=0 td=29n rise=1 targ tank3 val=0 td=29n rise=4

* selected against deselected, each the mean of two readings placed symmetrically in time
* The means take out a slow drift, which the readings share. Two deselected readings more
* than 0.3% apart mean a tank that is still settling, and then no figure is printed.
let selected1 = (amp1_dwell0 + amp1_dwell3) / 2
let apart1 = abs(amp1_dwell1 - amp1_dwell2) / selected1
let apart2 = abs(amp2_dwell0 - amp2_dwell2) / amp2_dwell1
let apart3 = abs(amp3_dwell1 - amp3_dwell3) / amp3_dwell2
let change1 = abs(selected1 - (amp1_dwell1 + amp1_dwell2) / 2) / selected1
let change2 = abs(amp2_dwell1 - (amp2_dwell0 + amp2_dwell2) / 2) / amp2_dwell1
let change3 = abs(amp3_dwell2 - (amp3_dwell1 + amp3_dwell3) / 2) / amp3_dwell2
let step1 = max(abs(per1_dwell0 - per1_dwell1), abs(per1_dwell3 - per1_dwell2)) / per1_dwell0
let step2 = max(abs(per2_dwell1 - per2_dwell0), abs(per2_dwell1 - per2_dwell2)) / per2_dwell1
let step3 = max(abs(per3_dwell2 - per3_dwell1), abs(per3_dwell2 - per3_dwell3)) / per3_dwell2
let deselected_apart_pct = 100 * max(apart1, max(apart2, apart3))
let amplitude_change_pct = 100 * max(change1, max(change2, change3))
let freq_step_pct = 100 * max(step1, max(step2, step3))
print deselected_apart_pct
if deselected_apart_pct <= 0.3
  print amplitude_change_pct
else
  echo "a tank's deselected readings differ by more than 0.3%: no amplitude change"
end

* selected frequencies and tank amplitudes, for information
let freq1_mhz = 3e-6 / per1_dwell0
let freq2_mhz = 3e-6 / per2_dwell1
let freq3_mhz = 3e-6 / per3_dwell2
let tank1_vpp = selected1
let tank2_vpp = amp2_dwell1
let tank3_vpp = amp3_dwell2

* oscillator currents in the last dwell
meas tran osc1_current avg i(vosc1) from=29.5n to=30.5n
meas tran osc2_current avg i(vosc2) from=29.5n to=30.5n
meas tran osc3_current avg i(vosc3) from=29.5n to=30.5n
let osc1_ma = -1e3 * osc1_current
let osc2_ma = -1e3 * osc2_current
let osc3_ma = -1e3 * osc3_current

* gate edges, 10 to 90% of the supply over ln 9
* Each edge is found by its 50% crossing after its own select edge, and its 10 and 90%
* crossings are the last one before that and the first one after. An on gate carries the
* channel's ripple, which can cross 90% on its own before the edge. Band 2 is deselected
* when cal_busy rises.
meas tran vsupply find supply at=1n
let low = 0.1 * vsupply
let half = 0.5 * vsupply
let high = 0.9 * vsupply
meas tran edge1_mid when v(xcore.xsw1_gate1_p)=$&half fall=1 td=21.5n
meas tran edge1_from when v(xcore.xsw1_gate1_p)=$&high fall=last from=21.5n to=$&edge1_mid
meas tran edge1_to when v(xcore.xsw1_gate1_p)=$&low fall=1 td=$&edge1_mid
let edge1 = edge1_to - edge1_from
meas tran edge2_mid when v(xcore.xsw1_gate1_p)=$&half rise=1 td=27.5n
meas tran edge2_from when v(xcore.xsw1_gate1_p)=$&low rise=last from=27.5n to=$&edge2_mid
meas tran edge2_to when v(xcore.xsw1_gate1_p)=$&high rise=1 td=$&edge2_mid
let edge2 = edge2_to - edge2_from
meas tran edge3_mid when v(xcore.xsw1_gate3)=$&half rise=1 td=21.5n
meas tran edge3_from when v(xcore.xsw1_gate3)=$&low rise=last from=21.5n to=$&edge3_mid
meas tran edge3_to when v(xcore.xsw1_gate3)=$&high rise=1 td=$&edge3_mid
let edge3 = edge3_to - edge3_from
meas tran edge4_mid when v(xcore.xsw1_gate3)=$&half fall=1 td=27.5n
meas tran edge4_from when v(xcore.xsw1_gate3)=$&high fall=last from=27.5n to=$&edge4_mid
meas tran edge4_to when v(xcore.xsw1_gate3)=$&low fall=1 td=$&edge4_mid
let edge4 = edge4_to - edge4_from
meas tran edge5_mid when v(xcore.xsw1_gate2)=$&half rise=1 td=21.5n
meas tran edge5_from when v(xcore.xsw1_gate2)=$&low rise=last from=21.5n to=$&edge5_mid
meas tran edge5_to when v(xcore.xsw1_gate2)=$&high rise=1 td=$&edge5_mid
let edge5 = edge5_to - edge5_from
meas tran edge6_mid when v(xcore.xsw1_gate2)=$&half fall=1 td=27.5n
meas tran edge6_from when v(xcore.xsw1_gate2)=$&high fall=last from=27.5n to=$&edge6_mid
meas tran edge6_to when v(xcore.xsw1_gate2)=$&low fall=1 td=$&edge6_mid
let edge6 = edge6_to - edge6_from
meas tran edge7_mid when v(xcore.xsw2_gate1_p)=$&half rise=1 td=21.5n
meas tran edge7_from when v(xcore.xsw2_gate1_p)=$&low rise=last from=21.5n to=$&edge7_mid
meas tran edge7_to when v(xcore.xsw2_gate1_p)=$&high rise=1 td=$&edge7_mid
let edge7 = edge7_to - edge7_from
meas tran edge8_mid when v(xcore.xsw2_gate1_p)=$&half fall=1 td=24.5n
meas tran edge8_from when v(xcore.xsw2_gate1_p)=$&high fall=last from=24.5n to=$&edge8_mid
meas tran edge8_to when v(xcore.xsw2_gate1_p)=$&low fall=1 td=$&edge8_mid
let edge8 = edge8_to - edge8_from
meas tran edge9_mid when v(xcore.xsw2_gate3)=$&half fall=1 td=21.5n
meas tran edge9_from when v(xcore.xsw2_gate3)=$&high fall=last from=21.5n to=$&edge9_mid
meas tran edge9_to when v(xcore.xsw2_gate3)=$&low fall=1 td=$&edge9_mid
let edge9 = edge9_to - edge9_from
meas tran edge10_mid when v(xcore.xsw2_gate3)=$&half rise=1 td=24.5n
meas tran edge10_from when v(xcore.xsw2_gate3)=$&low rise=last from=24.5n to=$&edge10_mid
meas tran edge10_to when v(xcore.xsw2_gate3)=$&high rise=1 td=$&edge10_mid
let edge10 = edge10_to - edge10_from
meas tran edge11_mid when v(xcore.xsw3_gate1_p)=$&half rise=1 td=24.5n
meas tran edge11_from when v(xcore.xsw3_gate1_p)=$&low rise=last from=24.5n to=$&edge11_mid
meas tran edge11_to when v(xcore.xsw3_gate1_p)=$&high rise=1 td=$&edge11_mid
let edge11 = edge11_to - edge11_from
meas tran edge12_mid when v(xcore.xsw3_gate3)=$&half fall=1 td=24.5n
meas tran edge12_from when v(xcore.xsw3_gate3)=$&high fall=last from=24.5n to=$&edge12_mid
meas tran edge12_to when v(xcore.xsw3_gate3)=$&low fall=1 td=$&edge12_mid
let edge12 = edge12_to - edge12_from
let gate_tau_ps = 1e12 * max(edge1, max(edge2, max(edge3, max(edge4, max(edge5, max(edge6, max(edge7, max(edge8, max(edge9, max(edge10, max(edge11, edge12))))))))))) / ln(9)

print freq_step_pct gate_tau_ps
print freq1_mhz freq2_mhz freq3_mhz tank1_vpp tank2_vpp tank3_vpp osc1_ma osc2_ma osc3_ma
.endc
.end
