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
* devices as name, drain, gate, source, body
* These rows follow the netlists of lcvco, hopswitch and follower, and must change
* with them. The pair's body is its tail (isolated p-well).
set tankside = ( xvco1.xpair_p xtb.xgen.tank1_p xtb.xgen.tank1_n xtb.xgen.xvco1.tail xtb.xgen.xvco1.tail )
set tankside = ( $tankside xvco1.xpair_n xtb.xgen.tank1_n xtb.xgen.tank1_p xtb.xgen.xvco1.tail xtb.xgen.xvco1.tail )
set tankside = ( $tankside xvco1.xtail xtb.xgen.xvco1.tail xtb.xgen.nb_vco ground ground )
set tankside = ( $tankside xvco1.xswitch0 xtb.xgen.xvco1.bank0_p xtb.xgen.xvco1.on0 xtb.xgen.xvco1.bank0_n ground )
set tankside = ( $tankside xvco1.xswitch1 xtb.xgen.xvco1.bank1_p xtb.xgen.xvco1.on1 xtb.xgen.xvco1.bank1_n ground )
set tankside = ( $tankside xvco1.xswitch2 xtb.xgen.xvco1.bank2_p xtb.xgen.xvco1.on2 xtb.xgen.xvco1.bank2_n ground )
set tankside = ( $tankside xvco1.xswitch3 xtb.xgen.xvco1.bank3_p xtb.xgen.xvco1.on3 xtb.xgen.xvco1.bank3_n ground )
set tankside = ( $tankside xvco1.xswitch4 xtb.xgen.xvco1.bank4_p xtb.xgen.xvco1.on4 xtb.xgen.xvco1.bank4_n ground )
set tankside = ( $tankside xvco2.xpair_p xtb.xgen.tank2_p xtb.xgen.tank2_n xtb.xgen.xvco2.tail xtb.xgen.xvco2.tail )
set tankside = ( $tankside xvco2.xpair_n xtb.xgen.tank2_n xtb.xgen.tank2_p xtb.xgen.xvco2.tail xtb.xgen.xvco2.tail )
set tankside = ( $tankside xvco2.xtail xtb.xgen.xvco2.tail xtb.xgen.nb_vco ground ground )
set tankside = ( $tankside xvco2.xswitch0 xtb.xgen.xvco2.bank0_p xtb.xgen.xvco2.on0 xtb.xgen.xvco2.bank0_n ground )
set tankside = ( $tankside xvco2.xswitch1 xtb.xgen.xvco2.bank1_p xtb.xgen.xvco2.on1 xtb.xgen.xvco2.bank1_n ground )
set tankside = ( $tankside xvco2.xswitch2 xtb.xgen.xvco2.bank2_p xtb.xgen.xvco2.on2 xtb.xgen.xvco2.bank2_n ground )
set tankside = ( $tankside xvco2.xswitch3 xtb.xgen.xvco2.bank3_p xtb.xgen.xvco2.on3 xtb.xgen.xvco2.bank3_n ground )
set tankside = ( $tankside xvco2.xswitch4 xtb.xgen.xvco2.bank4_p xtb.xgen.xvco2.on4 xtb.xgen.xvco2.bank4_n ground )
set tankside = ( $tankside xvco3.xpair_p xtb.xgen.tank3_p xtb.xgen.tank3_n xtb.xgen.xvco3.tail xtb.xgen.xvco3.tail )
set tankside = ( $tankside xvco3.xpair_n xtb.xgen.tank3_n xtb.xgen.tank3_p xtb.xgen.xvco3.tail xtb.xgen.xvco3.tail )
set tankside = ( $tankside xvco3.xtail xtb.xgen.xvco3.tail xtb.xgen.nb_vco ground ground )
set tankside = ( $tankside xvco3.xswitch0 xtb.xgen.xvco3.bank0_p xtb.xgen.xvco3.on0 xtb.xgen.xvco3.bank0_n ground )
set tankside = ( $tankside xvco3.xswitch1 xtb.xgen.xvco3.bank1_p xtb.xgen.xvco3.on1 xtb.xgen.xvco3.bank1_n ground )
set tankside = ( $tankside xvco3.xswitch2 xtb.xgen.xvco3.bank2_p xtb.xgen.xvco3.on2 xtb.xgen.xvco3.bank2_n ground )
set tankside = ( $tankside xvco3.xswitch3 xtb.xgen.xvco3.bank3_p xtb.xgen.xvco3.on3 xtb.xgen.xvco3.bank3_n ground )
set tankside = ( $tankside xvco3.xswitch4 xtb.xgen.xvco3.bank4_p xtb.xgen.xvco3.on4 xtb.xgen.xvco3.bank4_n ground )

set outside = ( xsw1.xm1_p xtb.xgen.xcore.xsw1.sw_p xtb.xgen.xcore.xsw1.gate1_p xtb.xgen.xcore.sw1_p xtb.xgen.vbs )
set outside = ( $outside xsw1.xm1_n xtb.xgen.xcore.xsw1.sw_n xtb.xgen.xcore.xsw1.gate1_n xtb.xgen.xcore.sw1_n xtb.xgen.vbs )
set outside = ( $outside xsw1.xm3 xtb.xgen.xcore.xsw1.sw_p xtb.xgen.xcore.xsw1.gate3 xtb.xgen.xcore.xsw1.sw_n xtb.xgen.vbs )
set outside = ( $outside xsw1.xm2 xtb.xgen.xcore.sw1_p xtb.xgen.xcore.xsw1.gate2 xtb.xgen.xcore.sw1_n xtb.xgen.vbs )
set outside = ( $outside xsw2.xm1_p xtb.xgen.xcore.xsw2.sw_p xtb.xgen.xcore.xsw2.gate1_p xtb.xgen.xcore.sw2_p xtb.xgen.vbs )
set outside = ( $outside xsw2.xm1_n xtb.xgen.xcore.xsw2.sw_n xtb.xgen.xcore.xsw2.gate1_n xtb.xgen.xcore.sw2_n xtb.xgen.vbs )
set outside = ( $outside xsw2.xm3 xtb.xgen.xcore.xsw2.sw_p xtb.xgen.xcore.xsw2.gate3 xtb.xgen.xcore.xsw2.sw_n xtb.xgen.vbs )
set outside = ( $outside xsw2.xm2 xtb.xgen.xcore.sw2_p xtb.xgen.xcore.xsw2.gate2 xtb.xgen.xcore.sw2_n xtb.xgen.vbs )
set outside = ( $outside xsw3.xm1_p xtb.xgen.xcore.xsw3.sw_p xtb.xgen.xcore.xsw3.gate1_p xtb.xgen.xcore.sw3_p xtb.xgen.vbs )
set outside = ( $outside xsw3.xm1_n xtb.xgen.xcore.xsw3.sw_n xtb.xgen.xcore.xsw3.gate1_n xtb.xgen.xcore.sw3_n xtb.xgen.vbs )
set outside = ( $outside xsw3.xm3 xtb.xgen.xcore.xsw3.sw_p xtb.xgen.xcore.xsw3.gate3 xtb.xgen.xcore.xsw3.sw_n xtb.xgen.vbs )
set outside = ( $outside xsw3.xm2 xtb.xgen.xcore.sw3_p xtb.xgen.xcore.xsw3.gate2 xtb.xgen.xcore.sw3_n xtb.xgen.vbs )
set outside = ( $outside xfol.xsf_p vdd xtb.xgen.xcore.comb_p lo_p lo_p )
set outside = ( $outside xfol.xsf_n vdd xtb.xgen.xcore.comb_n lo_n lo_n )
set outside = ( $outside xfol.xsink_p lo_p xtb.xgen.nb_buf ground ground )
set outside = ( $outside xfol.xsink_n lo_n xtb.xgen.nb_buf ground ground )

* save every probed node
set rows = ( $tankside $outside )
save v(vdd) v(ground)
while $#rows > 0
  save v($rows[2]) v($rows[3]) v($rows[4]) v($rows[5])
  shift rows 5
end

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
  tran 2p 11.5n 4n 2p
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
      let drain = v($rows[2])
      let gate = v($rows[3])
      let source = v($rows[4])
      let body = v($rows[5])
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
