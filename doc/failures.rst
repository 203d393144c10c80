Design failures
===============

Each failure met while designing the first cut, with its cause and its fix. Figures are schematic
transistor-level runs at tt unless a corner is named.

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
   A perfectly symmetric divider sits at its balance point for good in a noiseless simulation. One master
   load is 2% longer, well inside real mismatch.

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
