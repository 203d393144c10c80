stress: worst voltage across any two terminals of every MOSFET on a tank, bank, tap or lo node
.include testbed.spice

* Covered: in each oscillator the cross-coupled pair, the tail and the five bank
* switches; in each hopswitch the series pair M1, the input shunt M3 and the output
* shunt M2; the follower's source followers and sinks. The mixer quad and the
* prescaler sit behind coupling caps and have no terminal on lo.

vdd vdd 0 {vdd}
vmix vmix 0 {vdd}
vground ground 0 0

* bank code of all three oscillators, 0 (all bank switches off) or 31 (all on)
.param code = 0

* one oscillator selected at a time, 100 ps edges, prescaler off
* Band 1 is selected from the start, band 2 from 6.5 ns and band 3 from 9 ns, so every
* oscillator is read both selected and deselected.
vs1 s1 0 pwl(0 {vdd} 6.5n {vdd} 6.6n 0)
vs2 s2 0 pwl(0 0 6.5n 0 6.6n {vdd} 9n {vdd} 9.1n 0)
vs3 s3 0 pwl(0 0 9n 0 9.1n {vdd})
xtb vdd vmix s1 s2 s3 0 lo_p lo_n div_out testbed code1={code} code2={code} code3={code}
cdiv div_out 0 2f

* Each tank starts 0.2 V a side (0.4 V differential) off balance, near its final
* swing, so that the run can be short. The start-up itself is not read.
.ic v(xtb.xgen.tank1_p)={vdd+0.2} v(xtb.xgen.tank1_n)={vdd-0.2}
.ic v(xtb.xgen.tank2_p)={vdd+0.2} v(xtb.xgen.tank2_n)={vdd-0.2}
.ic v(xtb.xgen.tank3_p)={vdd+0.2} v(xtb.xgen.tank3_n)={vdd-0.2}

.control
* devices as name, drain, gate, source, body, each terminal a vector taken from the
* probes listed under the saves
* These rows follow the netlists of lcvco, hopswitch and follower, and must change
* with them. The pair's body is its tail (isolated p-well).
set tankside = ( xvco1.xpair_p node1 node2 node3 node3 )
set tankside = ( $tankside xvco1.xpair_n node2 node1 node3 node3 )
set tankside = ( $tankside xvco1.xtail node3 node4 node5 node5 )
set tankside = ( $tankside xvco1.xswitch0 node6 node7 node8 node5 )
set tankside = ( $tankside xvco1.xswitch1 node9 node10 node11 node5 )
set tankside = ( $tankside xvco1.xswitch2 node12 node13 node14 node5 )
set tankside = ( $tankside xvco1.xswitch3 node15 node16 node17 node5 )
set tankside = ( $tankside xvco1.xswitch4 node18 node19 node20 node5 )
set tankside = ( $tankside xvco2.xpair_p node21 node22 node23 node23 )
set tankside = ( $tankside xvco2.xpair_n node22 node21 node23 node23 )
set tankside = ( $tankside xvco2.xtail node23 node4 node5 node5 )
set tankside = ( $tankside xvco2.xswitch0 node24 node25 node26 node5 )
set tankside = ( $tankside xvco2.xswitch1 node27 node28 node29 node5 )
set tankside = ( $tankside xvco2.xswitch2 node30 node31 node32 node5 )
set tankside = ( $tankside xvco2.xswitch3 node33 node34 node35 node5 )
set tankside = ( $tankside xvco2.xswitch4 node36 node37 node38 node5 )
set tankside = ( $tankside xvco3.xpair_p node39 node40 node41 node41 )
set tankside = ( $tankside xvco3.xpair_n node40 node39 node41 node41 )
set tankside = ( $tankside xvco3.xtail node41 node4 node5 node5 )
set tankside = ( $tankside xvco3.xswitch0 node42 node43 node44 node5 )
set tankside = ( $tankside xvco3.xswitch1 node45 node46 node47 node5 )
set tankside = ( $tankside xvco3.xswitch2 node48 node49 node50 node5 )
set tankside = ( $tankside xvco3.xswitch3 node51 node52 node53 node5 )
set tankside = ( $tankside xvco3.xswitch4 node54 node55 node56 node5 )

set outside = ( xsw1.xm1_p node57 node58 node59 node60 )
set outside = ( $outside xsw1.xm1_n node61 node62 node63 node60 )
set outside = ( $outside xsw1.xm3 node57 node64 node61 node60 )
set outside = ( $outside xsw1.xm2 node59 node65 node63 node60 )
set outside = ( $outside xsw2.xm1_p node66 node67 node68 node60 )
set outside = ( $outside xsw2.xm1_n node69 node70 node71 node60 )
set outside = ( $outside xsw2.xm3 node66 node72 node69 node60 )
set outside = ( $outside xsw2.xm2 node68 node73 node71 node60 )
set outside = ( $outside xsw3.xm1_p node74 node75 node76 node60 )
set outside = ( $outside xsw3.xm1_n node77 node78 node79 node60 )
set outside = ( $outside xsw3.xm3 node74 node80 node77 node60 )
set outside = ( $outside xsw3.xm2 node76 node81 node79 node60 )
set outside = ( $outside xfol.xsf_p node82 node83 node84 node84 )
set outside = ( $outside xfol.xsf_n node82 node85 node86 node86 )
set outside = ( $outside xfol.xsink_p node84 node87 node5 node5 )
set outside = ( $outside xfol.xsink_n node86 node87 node5 node5 )

* save every probed node
* The core runs from its extraction, whose inner nets are flat (xsw1_sw_p for xsw1.sw_p).
* The rows above name these vectors.
save v(vdd)
save v(xtb.xgen.tank1_p) v(xtb.xgen.tank1_n) v(xtb.xgen.xvco1.tail) v(xtb.xgen.nb_vco)
save v(ground) v(xtb.xgen.xvco1.bank0_p) v(xtb.xgen.xvco1.on0) v(xtb.xgen.xvco1.bank0_n)
save v(xtb.xgen.xvco1.bank1_p) v(xtb.xgen.xvco1.on1) v(xtb.xgen.xvco1.bank1_n) v(xtb.xgen.xvco1.bank2_p)
save v(xtb.xgen.xvco1.on2) v(xtb.xgen.xvco1.bank2_n) v(xtb.xgen.xvco1.bank3_p) v(xtb.xgen.xvco1.on3)
save v(xtb.xgen.xvco1.bank3_n) v(xtb.xgen.xvco1.bank4_p) v(xtb.xgen.xvco1.on4) v(xtb.xgen.xvco1.bank4_n)
save v(xtb.xgen.tank2_p) v(xtb.xgen.tank2_n) v(xtb.xgen.xvco2.tail) v(xtb.xgen.xvco2.bank0_p)
save v(xtb.xgen.xvco2.on0) v(xtb.xgen.xvco2.bank0_n) v(xtb.xgen.xvco2.bank1_p) v(xtb.xgen.xvco2.on1)
save v(xtb.xgen.xvco2.bank1_n) v(xtb.xgen.xvco2.bank2_p) v(xtb.xgen.xvco2.on2) v(xtb.xgen.xvco2.bank2_n)
save v(xtb.xgen.xvco2.bank3_p) v(xtb.xgen.xvco2.on3) v(xtb.xgen.xvco2.bank3_n) v(xtb.xgen.xvco2.bank4_p)
save v(xtb.xgen.xvco2.on4) v(xtb.xgen.xvco2.bank4_n) v(xtb.xgen.tank3_p) v(xtb.xgen.tank3_n)
save v(xtb.xgen.xvco3.tail) v(xtb.xgen.xvco3.bank0_p) v(xtb.xgen.xvco3.on0) v(xtb.xgen.xvco3.bank0_n)
save v(xtb.xgen.xvco3.bank1_p) v(xtb.xgen.xvco3.on1) v(xtb.xgen.xvco3.bank1_n) v(xtb.xgen.xvco3.bank2_p)
save v(xtb.xgen.xvco3.on2) v(xtb.xgen.xvco3.bank2_n) v(xtb.xgen.xvco3.bank3_p) v(xtb.xgen.xvco3.on3)
save v(xtb.xgen.xvco3.bank3_n) v(xtb.xgen.xvco3.bank4_p) v(xtb.xgen.xvco3.on4) v(xtb.xgen.xvco3.bank4_n)
save v(xtb.xgen.xcore.xsw1_sw_p) v(xtb.xgen.xcore.xsw1_gate1_p) v(xtb.xgen.xcore.sw1_p) v(xtb.xgen.vbs)
save v(xtb.xgen.xcore.xsw1_sw_n) v(xtb.xgen.xcore.xsw1_gate1_n) v(xtb.xgen.xcore.sw1_n) v(xtb.xgen.xcore.xsw1_gate3)
save v(xtb.xgen.xcore.xsw1_gate2) v(xtb.xgen.xcore.xsw2_sw_p) v(xtb.xgen.xcore.xsw2_gate1_p) v(xtb.xgen.xcore.sw2_p)
save v(xtb.xgen.xcore.xsw2_sw_n) v(xtb.xgen.xcore.xsw2_gate1_n) v(xtb.xgen.xcore.sw2_n) v(xtb.xgen.xcore.xsw2_gate3)
save v(xtb.xgen.xcore.xsw2_gate2) v(xtb.xgen.xcore.xsw3_sw_p) v(xtb.xgen.xcore.xsw3_gate1_p) v(xtb.xgen.xcore.sw3_p)
save v(xtb.xgen.xcore.xsw3_sw_n) v(xtb.xgen.xcore.xsw3_gate1_n) v(xtb.xgen.xcore.sw3_n) v(xtb.xgen.xcore.xsw3_gate3)
save v(xtb.xgen.xcore.xsw3_gate2) v(vdd) v(xtb.xgen.xcore.comb_p) v(lo_p)
save v(xtb.xgen.xcore.comb_n) v(lo_n) v(xtb.xgen.nb_buf)

set worst = 0
set worst_where = none
set tank_worst = 0
set tank_where = none

* code 0 first, then code 31
* Only the window from 4 ns on is kept. It includes the two hops, which are normal
* operation.
set settled = 1
foreach code 0 31
  alterparam code = $code
  reset
  tran 3p 11.5n 4n 3p
  let node1 = v(xtb.xgen.tank1_p)
  let node2 = v(xtb.xgen.tank1_n)
  let node3 = v(xtb.xgen.xvco1.tail)
  let node4 = v(xtb.xgen.nb_vco)
  let node5 = v(ground)
  let node6 = v(xtb.xgen.xvco1.bank0_p)
  let node7 = v(xtb.xgen.xvco1.on0)
  let node8 = v(xtb.xgen.xvco1.bank0_n)
  let node9 = v(xtb.xgen.xvco1.bank1_p)
  let node10 = v(xtb.xgen.xvco1.on1)
  let node11 = v(xtb.xgen.xvco1.bank1_n)
  let node12 = v(xtb.xgen.xvco1.bank2_p)
  let node13 = v(xtb.xgen.xvco1.on2)
  let node14 = v(xtb.xgen.xvco1.bank2_n)
  let node15 = v(xtb.xgen.xvco1.bank3_p)
  let node16 = v(xtb.xgen.xvco1.on3)
  let node17 = v(xtb.xgen.xvco1.bank3_n)
  let node18 = v(xtb.xgen.xvco1.bank4_p)
  let node19 = v(xtb.xgen.xvco1.on4)
  let node20 = v(xtb.xgen.xvco1.bank4_n)
  let node21 = v(xtb.xgen.tank2_p)
  let node22 = v(xtb.xgen.tank2_n)
  let node23 = v(xtb.xgen.xvco2.tail)
  let node24 = v(xtb.xgen.xvco2.bank0_p)
  let node25 = v(xtb.xgen.xvco2.on0)
  let node26 = v(xtb.xgen.xvco2.bank0_n)
  let node27 = v(xtb.xgen.xvco2.bank1_p)
  let node28 = v(xtb.xgen.xvco2.on1)
  let node29 = v(xtb.xgen.xvco2.bank1_n)
  let node30 = v(xtb.xgen.xvco2.bank2_p)
  let node31 = v(xtb.xgen.xvco2.on2)
  let node32 = v(xtb.xgen.xvco2.bank2_n)
  let node33 = v(xtb.xgen.xvco2.bank3_p)
  let node34 = v(xtb.xgen.xvco2.on3)
  let node35 = v(xtb.xgen.xvco2.bank3_n)
  let node36 = v(xtb.xgen.xvco2.bank4_p)
  let node37 = v(xtb.xgen.xvco2.on4)
  let node38 = v(xtb.xgen.xvco2.bank4_n)
  let node39 = v(xtb.xgen.tank3_p)
  let node40 = v(xtb.xgen.tank3_n)
  let node41 = v(xtb.xgen.xvco3.tail)
  let node42 = v(xtb.xgen.xvco3.bank0_p)
  let node43 = v(xtb.xgen.xvco3.on0)
  let node44 = v(xtb.xgen.xvco3.bank0_n)
  let node45 = v(xtb.xgen.xvco3.bank1_p)
  let node46 = v(xtb.xgen.xvco3.on1)
  let node47 = v(xtb.xgen.xvco3.bank1_n)
  let node48 = v(xtb.xgen.xvco3.bank2_p)
  let node49 = v(xtb.xgen.xvco3.on2)
  let node50 = v(xtb.xgen.xvco3.bank2_n)
  let node51 = v(xtb.xgen.xvco3.bank3_p)
  let node52 = v(xtb.xgen.xvco3.on3)
  let node53 = v(xtb.xgen.xvco3.bank3_n)
  let node54 = v(xtb.xgen.xvco3.bank4_p)
  let node55 = v(xtb.xgen.xvco3.on4)
  let node56 = v(xtb.xgen.xvco3.bank4_n)
  let node57 = v(xtb.xgen.xcore.xsw1_sw_p)
  let node58 = v(xtb.xgen.xcore.xsw1_gate1_p)
  let node59 = v(xtb.xgen.xcore.sw1_p)
  let node60 = v(xtb.xgen.vbs)
  let node61 = v(xtb.xgen.xcore.xsw1_sw_n)
  let node62 = v(xtb.xgen.xcore.xsw1_gate1_n)
  let node63 = v(xtb.xgen.xcore.sw1_n)
  let node64 = v(xtb.xgen.xcore.xsw1_gate3)
  let node65 = v(xtb.xgen.xcore.xsw1_gate2)
  let node66 = v(xtb.xgen.xcore.xsw2_sw_p)
  let node67 = v(xtb.xgen.xcore.xsw2_gate1_p)
  let node68 = v(xtb.xgen.xcore.sw2_p)
  let node69 = v(xtb.xgen.xcore.xsw2_sw_n)
  let node70 = v(xtb.xgen.xcore.xsw2_gate1_n)
  let node71 = v(xtb.xgen.xcore.sw2_n)
  let node72 = v(xtb.xgen.xcore.xsw2_gate3)
  let node73 = v(xtb.xgen.xcore.xsw2_gate2)
  let node74 = v(xtb.xgen.xcore.xsw3_sw_p)
  let node75 = v(xtb.xgen.xcore.xsw3_gate1_p)
  let node76 = v(xtb.xgen.xcore.sw3_p)
  let node77 = v(xtb.xgen.xcore.xsw3_sw_n)
  let node78 = v(xtb.xgen.xcore.xsw3_gate1_n)
  let node79 = v(xtb.xgen.xcore.sw3_n)
  let node80 = v(xtb.xgen.xcore.xsw3_gate3)
  let node81 = v(xtb.xgen.xcore.xsw3_gate2)
  let node82 = v(vdd)
  let node83 = v(xtb.xgen.xcore.comb_p)
  let node84 = v(lo_p)
  let node85 = v(xtb.xgen.xcore.comb_n)
  let node86 = v(lo_n)
  let node87 = v(xtb.xgen.nb_buf)
  let tank1 = v(xtb.xgen.tank1_p) - v(xtb.xgen.tank1_n)
  let tank2 = v(xtb.xgen.tank2_p) - v(xtb.xgen.tank2_n)
  let tank3 = v(xtb.xgen.tank3_p) - v(xtb.xgen.tank3_n)

  * A tank still growing by more than 2% within the first dwell gives no figure. One
  * that is still settling from above only reads high.
  meas tran early1_code$code pp tank1 from=4n to=5n
  meas tran late1_code$code pp tank1 from=5.5n to=6.5n
  meas tran early2_code$code pp tank2 from=4n to=5n
  meas tran late2_code$code pp tank2 from=5.5n to=6.5n
  meas tran early3_code$code pp tank3 from=4n to=5n
  meas tran late3_code$code pp tank3 from=5.5n to=6.5n
  let growth1 = late1_code$code / early1_code$code - 1
  let growth2 = late2_code$code / early2_code$code - 1
  let growth3 = late3_code$code / early3_code$code - 1
  if max(growth1, max(growth2, growth3)) > 0.02
    set settled = 0
    echo "tanks still growing after 4 ns at code $code"
  end

  foreach group 1 2
    if $group = 1
      set rows = ( $tankside )
    else
      set rows = ( $outside )
    end
    while $#rows > 0
      let drain = $rows[2]
      let gate = $rows[3]
      let source = $rows[4]
      let body = $rows[5]
      let gate_source = gate - source
      let gate_drain = gate - drain
      let gate_body = gate - body
      let drain_source = drain - source
      let drain_body = drain - body
      let source_body = source - body
      foreach pair gate_source gate_drain gate_body drain_source drain_body source_body
        let peak = vecmax(abs($pair))
        if peak > $worst
          set worst = "$&peak"
          set worst_where = "$rows[1] $pair at code $code"
        end
        if $group = 1
          if peak > $tank_worst
            set tank_worst = "$&peak"
            set tank_where = "$rows[1] $pair at code $code"
          end
        end
      end
      shift rows 5
    end
  end

  * selected frequency of each oscillator, for information
  meas tran period1_code$code trig tank1 val=0 td=4.3n rise=1 targ tank1 val=0 td=4.3n rise=5
  meas tran period2_code$code trig tank2 val=0 td=7.3n rise=1 targ tank2 val=0 td=7.3n rise=5
  meas tran period3_code$code trig tank3 val=0 td=9.8n rise=1 targ tank3 val=0 td=9.8n rise=5
  let freq1_code{$code}_mhz = 4e-6 / period1_code$code
  let freq2_code{$code}_mhz = 4e-6 / period2_code$code
  let freq3_code{$code}_mhz = 4e-6 / period3_code$code
  print freq1_code{$code}_mhz freq2_code{$code}_mhz freq3_code{$code}_mhz
  let supply = vecmax(v(vdd))
end

* results
if $settled = 1
  let worst_v = $worst
  let above_supply_v = worst_v - supply
  let tank_worst_v = $tank_worst
  let tank_above_supply_v = tank_worst_v - supply
  print worst_v above_supply_v tank_worst_v tank_above_supply_v
  echo "worst device voltage: $worst_where"
  echo "worst on the tank side: $tank_where"
end
.endc
.end
