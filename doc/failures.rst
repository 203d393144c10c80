Design failures
===============

Each failure met while designing, with its cause and its fix. Figures are schematic transistor-level
runs at tt unless a corner or the extracted core is named.

Oscillator and switch
---------------------

Slow start-up at ss_hot
   With a 24 um cross-coupled pair, band 3 at code 31 had not started within 12 ns, and the bench took 90%
   of an amplitude that was still growing. The pair is now 48 um (5.3 ns at ss_hot), and the osc bench
   prints no start-up figure unless the tank amplitude has settled within 2% over its last 4 ns.

Oscillator tail above budget
   A 120 um tail at the nominal nb_vco density gave 3.48 mA, because its drain sits near 0.9 V against the
   reference diode's 0.6 V. The tail is 108 um, 3.0 mA.

Bank unit too large
   The first unit was 1.40% of the tank capacitance, so the bank spanned more than planned and the steps
   were larger than the 1.22% unit gives. Unit caps and switches were scaled by 0.87 and the difference was
   moved into the fixed cap.

Band 3 swing at the output below 300 mV pp
   With 50 fF taps, band 3 gave 295 mV pp at lo at tt. The switch node carries about 150 fF of junction,
   gate and downstream capacitance, so the tap passed only a quarter of the tank swing. The taps are now
   75 fF (lo 375 mV pp for band 3 at code 13), with the fixed cap trimmed to keep code 13 on the carrier.
   The amplitude change rose from 1.5 to 2.1%.

Bands 2 and 3 off centre at code 13
   One oscillator serves all three coils, and with 2.0 and 1.6 nH bands 2 and 3 landed +0.75% and -0.71% at
   code 13. The coils are 2.03 and 1.577 nH, which put all three within 0.05% at code 13.

Output period error after a hop
   Right after a hop the output period was 2% off at 1 ns and 1% off at 2 ns, while the tank itself held
   its frequency within 0.05%. A select edge kicks the switch channel common mode by about 0.13 V, and it
   recovered through the 20 kohm bias resistors with a time constant near 1.5 ns. The chain's phase drifted
   with it. The bias resistors are now about 3 kohm, and the drift is gone within 1.5 ns.

Bank steps above 1% at ss_hot
   The model bench's sweep of every code gave a largest step of 1.03% at ss_hot (0.99% at tt), at codes 7
   to 8, 15 to 16 and 23 to 24. Read from the one-hot codes, bits 0 and 1 added 6.9 and 17.5 fF against
   9.7 and 19.3 for a binary bank. Each bank node carries about 20 fF of its bleed and park resistors
   whatever the bit, which takes a larger share of a small bit's off state. Bits 0 to 3 now have wider
   MIMs (4.05, 7.02, 13.47 and 26.63 um), and the largest step is 0.74% at ss_cold.

Model at the edge of its agreement at ss_cold
   Fitted to code 0 and the one-hot codes alone, the model ran up to 0.49% above the transistors at
   ss_cold (0.46% at ss_hot, 0.08% at ff_cold), against the 0.5% limit, worst at the codes where several
   large bits are on. The error follows the tank's swing. At 1.62 V the swing is set by the tail current
   and falls by about a third from code 0 to code 31 as the bits' switches add their loss, and the
   frequency falls with it, while at 1.98 V the swing stays near the supply. A sum of bit capacitances
   carries none of this. The model now takes each oscillator's frequency down by pull (A(0) / A(code) - 1),
   with its amplitude against code from the same runs and the pull fitted at code 31, and the worst error
   is 0.17% (ss_hot).

Period 1 ns after a hop over the stretch aim
   After the combiner pairs were interdigitated, the capacitors split into units and the bank re-sized,
   the worst period error 1 ns after a hop rose from 1.85% (at ss_hot) to 2.15% at ss_cold, against the
   2% of the stretch row. A run of the top bench at ss_cold at that commit (6f1f57d) gives 2.15% again,
   and the present design gives 0.94% there. Runs without the lo junctions and without the vbs junction
   give 0.93% and 0.94%, so neither moved it. Reading each cycle's period after a hop to band 3 shows
   where the error comes from: the tank's period is within 0.12% of its settled value 0.67 ns after the
   select edge, while the switch output (M1's drain, differential) is still 1.1% long at 0.88 ns and
   0.8% at 1.1 ns, and lo follows it. The phase through the switch drifts as the channel's common mode,
   kicked by the gate edge, recovers through the bias resistors. Which of the other changes since (the
   oscillator's extraction, the pair wells, the estimated leads and bias lines) took it below 2% was not
   isolated. It then held at every corner (1.65% at ss_hot), until the oscillator tails took 20% more
   current for the swing at the low-resistor hot crossing: the CI run at 3cbaf8c gives 2.07% at ss_hot
   and 1.56% at ss_cold. The stretch row gates nothing, and the binding 2 ns rows hold with wide margin.

Buffer and bias
---------------

Bias mirror starved at ss_cold
   A pfet mirror of W = 10, L = 1 needed more than the supply left at ss_cold, where the pfet threshold is
   near 1 V. The reference node fell to 0.21 V and the nfet feeding it left saturation. The pfets are
   W = 40 and 60 at L = 0.5.

Combiner tails short of 3 mA
   The tails carried 2.42 to 2.52 mA, from low branch currents, the drain voltage differing from the
   reference diode's, and unmatched finger widths. nb_buf now comes from a cascoded reference whose drain
   is held at the replica tail's 0.25 V, with matched fingers.

Low output swing from the buffer
   lo was 254 mV pp at tt with 0.57 V pp into the combiner. The 200 fF coupling cap lost a third of the
   swing against the pair's gate capacitance, and the pair switched only partly. The coupling cap is
   406 fF, the pair 40 um in 2 um fingers, and the loads 110 ohm.

Combiner tails in triode after a pair resize
   Narrower pairs pushed the tails down to 0.15 V, because the vbc replica no longer had their current
   density. The replica is one 2 um finger at the pair's density.

Prescaler
---------

First divider did not divide
   The latch pairs had a loop gain below 1 and could not hold a state. The hold pairs are wider, for a loop
   gain of about 2 at 0.4 V of swing.

Second divider held at its balanced point
   A perfectly symmetric divider sits at its balance point for good in a noiseless simulation. The first
   cut made one master load 2% longer, which a drawn divider would carry as an offset. The dividers are
   symmetric again, and the benches set a few millivolts on the master latches with an initial condition.

Slow tail start at ss_cold
   The pass gate on the nb_pre line had neither device well on near 1 V, and the tail gates took over 80 ns
   to settle. pre_en now switches a local 50 uA reference that settles in about 20 ns.

Converter stuck at ss_cold
   The CML-to-CMOS converter's pfet mirror took about 1.2 V and its output never reached the inverter
   threshold. The mirror is 16 um and the tail 0.5 mA.

Prescaler current while off
   With pre_en low it drew 238 uA. The pfet mirror gates drifted up slowly and kept the mirrors on, and the
   converter's clamp to vss drew current through both input devices. The mirror gates are now pulled up
   while disabled, and the converter output is held high, with a third inverter so that the TSPC clock
   rests low. It draws 0.4 uA off.

Bench drove twice the specified swing
   The prescaler bench drove 0.15 V a side (0.6 V pp differential) while its row asks for 300 mV pp, so
   the row was shown met on a bench that did not test it. At 0.075 V a side the first cut divided 3.0 GHz
   by 12.8 at tt, because the AC-coupled clock was too weak and the first divider ran at its own rate. The
   drive is corrected, and a limiting CML input stage now sits between the coupling caps and the first
   divider.

First divider tails in triode at a crossing
   With a 0.39 V clock common-mode drop and tails at 25 uA/um, the first divider's tails kept only
   0.066 V over vdsat at ss, 85 C with low resistors, because the drop shrinks 15% with the poly sheet.
   The tails now run at 12.5 uA/um (vdsat 0.21 V at ss_hot) on a 0.49 V drop, which leaves 0.127 V there.

Two limiter stages were not enough
   Two stages gave no output at 3.0 GHz at ss, 85 C with low resistors, and none at 4.94 GHz at ss, -40 C
   with low resistors. A stage gains only about 2.2 at 3 GHz in the slow corners, so the clock was not
   switched fully. Three stages divide there, and still do at 0.035 V a side.

Converter without headroom at ss_cold
   The CML-to-CMOS converter's pfet diode takes 1.11 V at ss_cold, which left no room under an input pair
   whose gates sat at the second divider's output level near vdd, and 4.94 GHz gave no output at ss,
   -40 C with low resistors. The converter input is now AC coupled down to the clock common mode.

Off current read too high
   Read 10 ns after pre_en fell, the off current was 17 to 26 uA, because the coupling caps were still
   charging through their 10 kohm resistors. It is now taken from a separate short run that starts
   disabled (0.1 to 0.5 uA), and the clock common mode is grounded while disabled.

Buffer swing
------------

Band 3 swing far below 400 mV pp at 1.62 V
   On the core bench the first cut gave 278 mV pp at ss_hot. The pairs did not switch fully on the weak
   drive, and the combiner's gain was only about 1.0 at 4.5 GHz, because three 40 um pairs' output
   conductance and drains sat on 110 ohm loads. The pairs are now 20 um at 1.65 mA into 220 ohm, with a
   tail current that tracks the load resistor, which raised the swing by 25 to 40% and halved the
   buffer's current.

Follower gain lost to a wide sink
   An nb_buf reference at 3.1 uA/um, meant to lower the sinks' vdsat, doubled the sink width. Its drain
   then put about 250 fF on lo and cut the follower's gain to 0.68 to 0.76. The reference is back at
   6.25 uA/um, with 1.5 mA sinks.

A wide follower loads the combiner
   A 160 um follower at 2.5 mA took 9% off the combiner output at ss_hot and gave nothing back at lo. The
   follower is 80 um.

Cascode dropped
   A shared cascode on the pair drains added 12% of small-signal gain, but the transient swing at ss_hot
   stayed at 314 mV pp, and the tails' headroom fell to 0.05 V. It was taken out.

More tail current times load at 1.62 V
   Raising the product from 0.31 to 0.37 V at ss_hot gave 3% more swing and left the sinks 0.05 V at the
   trough of lo. It is held at about 0.2 of vdd.

Converter held in saturation
   With an lvt pfet mirror the tracking current rose 10% at ss_cold, where the follower's gate-source
   voltage is highest, and the sinks kept only 0.05 V at the trough. The plain mirror, whose current falls
   there, is kept.

Swing lost to the drawn core
   The extracted core gave 327 mV pp on band 3 at tt on the core bench, against 437 mV pp for its
   schematic. Runs with single parasitics removed put the loss at the combiner output (42 mV), the
   combiner gates (28 mV), the switch outputs (22 mV) and the tap nodes (9 mV). Separating each pair's
   p and n leads and giving the combiner's output tracks empty neighbours won back 14 mV.

Swing below 300 mV pp at ss, 1.62 V, 85 C with low resistors
   The whole generator on the extracted core gave 240 mV pp there (top bench), because the tank swing is
   current-limited at 1.62 V and 85 C, and the low-cap corner shrinks the 75 fF taps but not the switch
   node's junctions. The oscillator tails are now 4 mA and the taps 90 fF.

Swing below 345 mV pp at ss, 1.62 V, 85 C with low resistors
   With the oscillators drawn, the whole generator gave 328 mV pp at that crossing (348 before), below
   the 345 mV pp that the held-out combinations left at the locked corners' margin. The tank swing is
   current-limited there, so the oscillator tails now take 20% more (nb_vco at 30 uA/um, 4.4 mA a tail
   at tt): 342.8 mV pp with 10% more, 358.4 mV pp with 20%. The bias's track sink, which mirrors nb_vco,
   is narrower to keep taking exactly the shift diode's 25 uA. Power at tt rose from 39.5 to 42 mW, and
   the worst tank-side device voltage at ff_cold from 1.76 to 1.86 V. With the larger swing the carriers
   at tt fell by 0.25%, and the fixed capacitor is 1% smaller again to keep code 13 nearest.

Carriers off centre at code 13 after the retune
   The larger taps and tank swing pulled code 13 down by 1.1%, 0.85% and 0.53% in bands 1 to 3 at tt. The
   shift differs by band, so the coils were retuned, not the fixed cap: 2.64, 1.996 and 1.56 nH put all
   three within 0.02% of their carriers at code 13.

Device voltages
---------------

Off bank switches above their rating
   Each off switch node was returned by its bleed resistor to the inverted bit, so it sat at vdd with its
   gate at 0 V, and the bank node swung up to 2.43 V at tt (code 0). Each node now has a second equal
   resistor to vss, so an off switch sits near half of vdd (1.59 V worst at ff_cold).

Pair body at vss
   The tanks swing to vdd plus their peak, so the cross-coupled pair saw 2.51 V from gate and drain to body
   at tt. The pair now sits in an isolated p-well tied to its tail, which the layout must draw in deep
   n-well. This also removes the body effect and raises the tail by 0.09 V.

Bank range lost to the new bias
   At half of vdd the off switches' junctions carry more capacitance, so code 13 fell 0.7% and code 0
   moved from +8.6% to +8.1% of code 13. The bank MIMs were widened by 4.4% and the fixed cap cut from
   531 to 515 fF, which restored +8.65% and -9.63% with code 13 within 0.11% of each carrier.

On-switch gates above the supply
   An on bank switch's channel carries the tank's common mode at twice the carrier, and its weakly driven
   gate followed it to 59 mV above vdd at ff_cold (2.04 V). The gate inverters now run from a divider rail
   at about 0.92 of vdd with a 3.2 pF bypass, which leaves at least 0.09 V below the supply at every
   corner.

Series switch gates above the supply
   An on M1 gate sits behind its 600 ohm resistor and carries the channel's ripple through its own gate
   capacitance, 0.13 V above vdd at tt and 2.19 V from gate to body at ff_cold. M3 and M2 reached 2.03 V
   the same way. The three devices now sit in an isolated p-well at vbs, the DC level of their channels,
   so no terminal pair exceeds the supply. A rail below vdd for the gates would have cost overdrive at
   ss_cold, where M1 has only 0.23 V of it at the channel's peak.

Stress bench withheld its figure
   Started 0.2 V a side off balance, the code 31 tanks were still settling down by 2.1% in the first
   dwell, and a guard against change in either direction withheld the figure. The guard now rejects only
   a tank that is still growing, because one settling from above only reads high.

Calibration logic
-----------------

Calibration that never ended with a dead prescaler
   With div_out held low from reset, hopcal waited in RESULT for a handshake that never came, and a recal
   only moved it to DRAIN, which waited for the same handshake. cal_busy stayed high, so the radio's
   selects were ignored. Each count now has a 64-cycle watchdog on ref_clk. A missing count leaves the
   band at code 13, raises cal_fault and moves on, so calibration ends 992 reference cycles (15.0 us)
   after reset release when the prescaler is dead.

Stale count after a watchdog
   A watchdog that only advanced the expected toggle parity took the counter's old value as the result
   of the first window after recal, once the prescaler had been dead for three windows. The counter, its
   window synchroniser and its done flag are now cleared asynchronously from ref_clk before every window,
   and the result returns as a level flag, so a late count is wiped instead of being read later. A
   parity-only variant fails the fsm bench's dead_then_recal case.

Setup slack of hopcal at ss_n40C_1v60
   The flow repaired and timed only ss_100C_1v60, and the cold corner had -0.174 ns from cal_sel2 to
   cal_fault, because sky130hd is slower cold than hot at 1.60 V. The flow now repairs with
   ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95 loaded, and times all three. The fault decision compares
   both counts with the margin at once, which takes the chosen count off that path. The worst setup
   slack is now 0.41 ns, on the div_out counter at ss_n40C_1v60.

End codes read on the edge that writes them
   The model bench read the codes on the cal_done edge, which also writes band 3's end code. With the
   routed netlist it printed 14 where RTL printed 13. It now reads them half a reference cycle later.

Devices beyond the supply
-------------------------

Prescaler nodes beyond both rails
   With the prescaler running, clk3 drives the dynamic nodes a, b and x of the TSPC stages above vdd and
   below ground, by the channel charge of the clocked devices as they turn off and by their overlap
   capacitance. xtspc1's xn2 sees 2.08 V from b to a at tt (1.80 V supply) and 2.30 V at ff_cold (prescaler
   bench at 4.94 GHz: b reaches 2.20 V and a -0.21 V). Three attempts, each at ff_cold and tt with the
   division checked at ss_hot: 3, 6 and 10 fF more on every dynamic node gave 2.21, 2.15 and 2.12 V at
   ff_cold; a last converter inverter of half and a quarter its width, for slower clk3 edges, gave 2.25 and
   2.21 V; clocked devices of half their width gave 2.22 V, and 1.92 V at tt with 6 fF more on each node,
   still 2.11 V at ff_cold. None is in the design. The row stress_anywhere stays open.

Bank gates below ground at a code step
   When every bit of a bank turns on together, on0 and on1 fall to -0.26 V at tt (-0.34 V at ss_cold) for
   about 0.2 ns, and the pfet of the on-gate inverter sees 2.06 V from drain to body. Not mended.

Calibration selects pulled below ground
   The idle cal_sel inputs, held low through 1 kohm, dip 0.18 V (tt) to 0.20 V (ff_cold) below ground at
   every select edge, so the select NAND's devices see vdd plus that. Not mended.

Static logic edges beyond the supply at 1.98 V
   At ff_cold the converter's inverters, the output buffer, the switch drivers and the limiter's input pair
   (lo coupled below ground while the prescaler is off) see 2.05 to 2.10 V, because fast CMOS edges
   overshoot the rails by 50 to 120 mV through the gate-drain capacitance. The second ratings row allows
   no excursion beyond the rails at 1.98 V, so it fails there on these devices too.

Stress bench lost its nodes
   When lcvco brought out its tail, the stress bench's hand list of nodes no longer matched the netlist
   and the bench stopped. It now flattens the netlist that it simulates and finds every MOSFET itself.

Parasitics
----------

Time step too small with the well junctions
   The kit's isolated p-well junction gives its series resistance per area, which leaves a few pico-ohm
   in series with a well of 80 to 450 um². With it on the oscillator tails the osc bench stopped on a time
   step too small within the first 0.3 ns, and a 10 fF capacitor anywhere else was enough to move the
   failure between runs. The same junction as the kit also gives it without a series resistor, with the
   same area and perimeter capacitance at every corner, and every bench now uses that one.

Layout
------

Via enclosures
   Vias placed as bare 0.26 um contact areas broke the one-direction enclosure rules of metal 1 and metal 2
   (via.5a, met2.5), and a strip of local interconnect contacts on a guard ring broke met1.4 at its ends.
   Each via now carries its own metal pads, 0.03 um longer in one direction.

Well spacing in the pfet row
   The generator gives each pfet its own n-well, and neighbours 1.4 um apart sat closer than the 1.27 um
   well spacing. The row now has one well.

Notches in the routing channels
   Via landing pads wider than the metal 3 track left notches narrower than 0.3 um, which Magic flags as
   spacing errors. Tracks are now as wide as the pads, and metal 3 painted after a via no longer cuts it.

Deep n-well too close to the logic's well
   The output shunt's isolated well sat 3.6 um from the pfet row's n-well, against the 4.5 um rule. The
   channel under the passives row is 1.5 um taller.

Generic poly resistors after a second GDS write
   Writing the switch cell's GDS and then the core's in one Magic session left the high-resistance poly
   marker out of the second file, and LVS read every res_high_po as a generic poly resistor. The script
   now writes only the core.

Lone dummy gate pads
   The dummy fingers at the ends of an interdigitated combiner pair keep the generator's gate pads, and
   left alone those metal 1 pads are smaller than the 0.083 um² minimum area (m1.6). Each dummy pad now
   carries a metal 1 strap to the ring, beside the local interconnect that ties the gate there.

Wider coupling capacitors over the select drops
   Square 2 x 2 arrays of the 406 fF coupling capacitor came out 18.8 um wide, and their metal 4 reached
   the metal 4 drops that carry sel and cal_sel down past the buffer, shorting each pair of selects (LVS)
   and breaking metal 4 spacing. The units are now 5.5 by 8.78 um, so the array is as wide as the single
   plate was and taller instead.

Drawn oscillator
----------------

Resistor implant notches between snakes
   The bank resistors were first drawn as snakes, one generator cell each, side by side. Magic checks each
   cell's resistor implant alone, but KLayout checks the merged layer, which had steps under 1.27 um
   (rpm.1a) and gaps under 0.84 um (rpm.2) where snakes of different lengths and their bends met. Each
   group of bits is now one generator cell of straight stripes, whose implant is one rectangle, joined in
   series on metal 1 at the heads. The cells keep 1.76 um apart.

Carriers low on the first extraction
   With the schematic's 515 fF fixed capacitor, code 13 landed 2.2 to 2.4% below every carrier at tt. The
   wiring adds about 93 fF to the tank at code 0 (C0 of band 1 goes from 605 to 698 fF): 31 fF between
   the tanks, 26 fF to vss and 13 fF to the tail on each side, and about 1.8 fF beside each bank unit.
   The fixed capacitor is now two mirrored halves of four 4.89 by 5.1 um units, which puts code 13 within
   0.06% of each carrier on the bank bench. The schematic alone now runs about 6% high.

Bank weights on the extraction
   Drawn as units with the schematic's widths, bit 0 came out 18% heavy, and the step from code 0 to 1 was
   0.80% at tt. Trimming the widths until each one-hot code gave exactly 1, 2, 4, 8 and 16 units made the
   step from code 15 to 16 0.87% instead, because several low bits on together add about half a unit less
   than the sum of their one-hot steps. The widths are now trimmed on the carry steps, and the largest step
   is 0.73 to 0.80% over the four corners.

Gate rail resistor as a snake
   A two-stripe snake could not give the rail divider's 2.7 um top resistor: the length that Magic
   extracts for the snake jumped between 2.53 and 2.88 um for 5 nm steps of its stripe length, past LVS's
   1% tolerance. It is drawn as one straight stripe.
