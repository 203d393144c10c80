Design review
=============

The plan was reviewed before design work by reading and arithmetic, with the kit's model files at hand. Each
finding below is a case that the plan failed as first written, its severity, the change that the plan took,
and the test or run that covers it now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 100 fF taps, deselecting band 3 at tt grounds the tap's midpoint through M3. Each tank node then
       sees 100 fF in place of 50 fF (3.1% more capacitance) and a shunt loss through M3, so the amplitude
       moves 6 to 7% at tt and about 9% at ss_hot.
     - high
     - Taps of about 50 fF, M1 and M3 sized at ss_hot for 26 dB across the tap, and a budget of about 3% for
       loss and detuning together.
     - Rows amplitude_change and amplitude_change_mismatch (osc bench), which also prints the frequency step
       between the two states.
   * - 2
     - A frequency taken while another band is selected is 1.6% off with finding 1 unfixed, and an isolation
       FFT read at the selected-state frequency lands 0.8 bin off and reads 4 dB low.
     - medium
     - Trim, model and calibration runs select the oscillator that they measure. Isolation reads each
       unselected oscillator at the frequency of its own tank in that dwell, with a Fourier sum at exactly
       that frequency.
     - Rows function and isolation (top and iso benches), and row model_agreement (model bench).
   * - 3
     - A fixed vbc of 0.9 V leaves 0.1 to 0.15 V on a 3 mA combiner tail, which then carries 75 to 84% of its
       current, and the swing at ff_cold falls to 0.27 to 0.30 V.
     - high
     - vbc is a replica pair device stacked on a replica tail with 0.25 V across it.
     - Row swing at every corner and the operating-point run (``make op``).
   * - 4
     - lo sits near 0.32 V at ss_cold and 0.83 V at ff_cold, so a mixer quad with DC-coupled gates is off at
       one corner and on at the other, and swing would be measured into a load that never switches.
     - medium
     - The benches load lo with a quad whose gates are AC coupled and biased from the mixer's own replica.
     - Row swing (top bench) and the operating-point run.
   * - 5
     - The lvt switch is weakest at ss_hot, where its mobility is 0.72 of the 27 C value. Isolation loses
       4.6 dB at each stage there, and the unselected combiner pairs pass their leak with a gain of about 1.3
       while the selected pair limits.
     - medium
     - Switches sized at ss_hot, and the isolation budget counts the gain of the unselected pairs.
     - Rows isolation, isolation_mismatch and isolation_35 at ss_hot.
   * - 6
     - A bank centred on code 16 needs a unit of 1.38% of the tank capacitance, so the step from code 0 to 1 is
       0.89% at tt and 0.93% with high caps.
     - medium
     - The carrier lands on code 13 at tt with a unit of 1.22%, and the reset code is 13.
     - Rows bank_step and cal_spread (model bench). The top bench's trim search
       prints the error at every code that it tries.
   * - 7
     - A recalibrate during an open count window lets the old window's handshake arrive after the restart, so
       its count is taken as the first result of the new run and every later decision is a step behind.
     - medium
     - A rising recal closes any open window and waits for its handshake before the FSM restarts.
     - fsm bench cases with recal in a count window, in the neighbour count and in settling.
   * - 8
     - signoff's LVS refuses ideal elements, so estimated wire loads inside a drawn cell's schematic fail it.
     - medium
     - Wire loads of the cells that will be drawn sit in hopgen's netlist on their ports, and the cells'
       schematics hold kit devices only.
     - LVS of the drawn core in its own configuration.
   * - 9
     - Band 1's target sits just past code 0, 0.1% above f(0). Its count reads 415 or 416 by phase alone, so a
       plain out-of-range test raises cal_fault on some runs.
     - low
     - cal_fault rises only when the end code's count misses the target by more than 1%.
     - fsm bench case with the target just past code 0.
   * - 10
     - A model hop made of driver delay and gate time constant alone settles in about 0.3 ns, four to five
       times faster than the tank amplitude recovers (2Q/w, 0.7 to 0.9 ns).
     - low
     - The model's hop adds a relaxation from the deselected to the selected amplitude, both taken from a
       short transistor run at that corner.
     - Model bench, which prints the model's amplitude error 1 ns after a hop beside the transistors'.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Drawn and extracted as separate cells, the core has no wiring between cells and no coupling between
       branches. Ten femtofarads between a 3432 MHz tank feed and the selected branch's output would put the
       output near -24 dBc while the row still reads about -33 dBc.
     - high
     - One drawn core cell holds the three switches, the combiner, the follower and their routing, and is
       checked and extracted whole. Until it is drawn, hopgen's netlist carries estimated loads and 0.5 fF
       of coupling between neighbouring branch outputs.
     - Rows isolation and isolation_mismatch on the extracted core, and the core's own row isolation.
   * - 12
     - No run drives the prescaler from the follower or turns it on with pre_en, so an inverted pre_en would
       pass every row while the FSM waits for ever on the chip.
     - medium
     - The top bench raises pre_en after the hop sequence, counts from two reference cycles later, sooner
       than the FSM's first window, and takes 32 times the div_out frequency as a carrier reading. A div_out that does not run reads as a 100%
       carrier error.
     - Rows function_typical and function (top bench).
   * - 13
     - A recalibrate just after a count window has closed, while its count is still crossing back, restarts
       the FSM with the old toggle unconsumed, so band 3's count of 544 is compared with band 1's 416.
     - medium
     - recal waits whenever a count is outstanding, open window or not, and discards that count.
     - fsm bench cases with recal on each reference cycle between window close and result.

Review of the first cut
-----------------------

The first cut was read as a designer reads it, netlists, benches, the operating-point table and the
waveforms of a clean-clone run at every corner, with a few short runs of corrected copies. Findings 14 to
21 are its result, with what the design took from each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The prescaler bench drove 0.15 V a side, 600 mV pp differential, while the row asks for 300 mV pp.
       At 0.075 V a side the first cut divided 3.0 GHz by 12.8 at tt and 14.3 at ss_hot and gave no output
       at ff_cold, yet the row was reported met.
     - high
     - The bench drives 0.075 V a side. A three-stage limiting CML input stage sits between the coupling
       caps and the first divider.
     - Row prescaler at six frequencies and every corner, and the crossed corners (``make crossed``).
   * - 15
     - The tanks swing about vdd, and an off bank switch held its drain at vdd with its gate at 0 V, so
       drain to gate reached 2.51 V at ff_cold and 2.25 V at tt, above the 1.95 V for which the kit's
       1.8 V devices are specified (SkyWater PDK documentation, device details, 1.8 V NMOS FET).
     - high
     - Off bank switches sit near half of vdd, their gates are driven from a rail below vdd, the
       cross-coupled pair sits in an isolated p-well on its tail, and the switch devices M1, M3 and M2 in
       one at vbs.
     - The stress bench and the row stress of the generator's configuration, at every
       corner, and the crossed corners.
   * - 16
     - The least swing, 326 mV pp at ff_cold on the schematic, left 26 mV for extraction, and at ss,
       1.62 V, -40 C with low resistors the tails kept ss_cold's current on ff_cold's loads.
     - medium
     - The buffer's tail current is set by a voltage across a string of the load's own resistor unit, so
       their product holds over the resistor corners. It is open loop, with one operating point.
     - Row swing on the extracted core (top bench), the core bench's swing, and the crossed corners.
   * - 17
     - With one device a finger, the extracted core would slow a top run three to four times and pass the
       30-minute limit of one run.
     - high
     - The core is simulated from a project extraction with each transistor's fingers merged and every
       capacitor kept, and the trim search starts at the reset code.
     - The CI time, given in the README.
   * - 18
     - The first divider's tails kept 0.04 V of headroom at ss_hot and would leave saturation at ss, 1.62 V,
       85 C with low resistors.
     - medium
     - Tails at half the current density on a larger clock common-mode drop.
     - The prescaler bench's ``tail_headroom_v``, the operating-point table and the crossed corners.
   * - 19
     - One load of the second divider was 2% longer so that a noiseless simulation left its balance
       point, an offset that a drawn divider would carry.
     - low
     - Symmetric dividers, with a few millivolts of initial condition on their latches in the benches.
     - Row prescaler.
   * - 20
     - The benches fed ibias from an ideal source, with no output resistance or headroom.
     - low
     - A pfet mirror of kit devices feeds it in every bench.
     - Every bench.
   * - 21
     - The gate time constant read 2.7 ns at a combination of corners that no row named, because RF
       ripple on an M1 gate just after its rising edge was taken as the falling edge.
     - medium
     - Each gate edge is looked for only after its own select edge.
     - Row gate_rc.

Review of the landed specification
----------------------------------

The landing that built the whole specification was read again by kind (benches and measurements,
circuits, logic with its model and flow), with short reruns of what reading could not settle and the
locked rows run at six held-out combinations inside the specification's ranges with 24 mismatch samples.
Findings 22 to 35 are its result, and finding 36 was raised after the oscillator was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - div_out held low from reset: hopcal stays in RESULT for good with cal_busy and pre_en high, and a
       recal leaves it in DRAIN, so the radio's selects are ignored.
     - high
     - A 64-cycle watchdog on ref_clk after each window. A missing count leaves the band at code 13,
       raises cal_fault and moves on, so calibration ends within 1030 reference cycles.
     - fsm bench cases dead_from_reset, stop_in_window_band1 to 3, stop_then_resume_band1 and 2,
       recal_in_dead_count_band2 and recal_in_dead_result_band1.
   * - 23
     - Prescaler dead for three windows, then recal with div_out running: a watchdog that only advances
       the expected toggle parity takes the counter's old value as the first result.
     - high
     - The counter side and its done flag are cleared asynchronously before every window, and the
       result returns as a level flag, so a late count is wiped.
     - fsm bench case dead_then_recal (every band on its nearest code), and the bench's stale-count
       checks.
   * - 24
     - Routed hopcal at ss_n40C_1v60, max RC, 5% derate: -0.174 ns from cal_sel2 to cal_fault, a corner
       that the flow did not time.
     - medium
     - The flow repairs with three corners loaded and times ss_n40C_1v60 and ss_100C_1v60 with max RC and
       ff_n40C_1v95 with min RC. The fault test compares both counts with the margin in parallel.
     - Rows flow_setup and flow_hold, and the flow parser's tests at three corners.
   * - 25
     - With the routed netlist, the model bench printed band 3's end code as 14 where RTL printed 13,
       because it read the codes on the edge that writes the last one.
     - low
     - The codes are read half a reference cycle after cal_done rises.
     - Row cal_error.
   * - 26
     - The phase noise estimate used F k T / (2 Ps) where Leeson's expression, as given by Lee and
       Hajimiri ("Oscillator phase noise: a tutorial", the section on Leeson's model), has 2 F k T / Ps.
       F = 3, 300 K, 1.1 V pp on 2.64 nH at 3.432 GHz and 1 MHz gave -121.62 against -115.60 dBc/Hz, and
       the test repeated the code's formula.
     - medium
     - Constant corrected. The test takes its answer from the coil's noise current through the tank's
       impedance at the offset, half of it as phase, over the mean-square carrier.
     - tests/test_phase_noise.py; the noise bench at every corner (``make noise``).
   * - 27
     - The osc bench started every tank from 1 mV and read 2 ns windows while every tank was still losing
       swing: at tt band 2, deselected all along, fell 1.46% from its first window to its last.
     - medium
     - The start-up at code 31 doubles as the lead-in. Dwells of bands 1, 2, 3 and 1 at code 13 are read
       from 20.5 ns, each selected reading against the mean of two deselected readings placed
       symmetrically, with no figure when those two differ by more than 0.3%. Gate edges are taken about
       their 50% crossing.
     - Rows amplitude_change, amplitude_change_mismatch, startup and gate_rc; fault narrow_input_shunt.
   * - 28
     - At 1.98 V every device across the supply sees 1.98 V, and the stress bench read only the devices on
       the RF nodes, from a hand list. The datasheet said that none exceeds 1.95 V.
     - medium
     - The bench flattens the netlist that it simulates and reads every MOSFET of the generator, with the
       prescaler running and then off. A second row holds V - max(1.95 V, vdd) at or below 0, and the
       datasheet states the 30 mV beyond the kit's range. The TSPC stages, the bank's on-gates at a code
       step, the idle cal_sel inputs and fast logic edges at 1.98 V still exceed it, and the row is open.
     - Rows stress and stress_anywhere at every corner and at the four 1.98 V crossings;
       tests/test_stress.py.
   * - 29
     - The schematic oscillators, bias and prescaler carried no wire loads, and no simulation carried the
       junction of an isolated p-well to its deep n-well (about 29 fF on each lo side).
     - medium
     - The oscillator is simulated from its extraction. The prescaler and bias carry estimated wire loads
       on their inner nets and lines until they are drawn, and every run adds the core's and the
       oscillator pairs' well junctions with their drawn area and perimeter.
     - Every row, on the extractions.
   * - 30
     - rst_n released before ibias is there: every count is 0 and every band ends at code 0.
     - low
     - The datasheet gives the power-up order, and the watchdog makes a dead prescaler visible as
       cal_fault.
     - Datasheet; fsm bench case dead_from_reset.
   * - 31
     - The core bench drove each input with tank swings typed in from older runs, keyed on supply and
       temperature alone, so at ss_hot it drove with another corner's swing.
     - low
     - A first run of the three oscillators (merged extraction, code 13) at the same corner sets each
       drive to a quarter of the measured differential swing a side, and the applied drive is checked
       against that swing.
     - hopcore row isolation; tests/test_core.py.
   * - 32
     - The narrow input shunt's fault header explained the wrong mechanism (a lighter load when
       deselected).
     - low
     - Header corrected: the narrow M3 leaves more resistance in series with the tap, so more loss when
       the branch is off and a lower deselected swing.
     - The fault's run.
   * - 33
     - The drawn blocks would take CI to about 175 to 185 CPU minutes, against 150.
     - high
     - The prescaler bench counts two output periods against 64 input periods (a lost edge reads 31.5),
       the osc bench is one run, and each drawn block is extracted with its fingers merged.
     - The README's CPU table of the whole run.
   * - 34
     - The 1 ns period row missed at ss_cold (2.15% against the 2% stretch aim), with no run to its cause.
     - low
     - Per-cycle periods after a hop show the tank settled within 0.7 ns and the switch output's phase
       still drifting. The stretch row is 2.07% at ss_hot with the stronger oscillator tails, and open.
     - Row hop_period_1ns; the failure note of the miss.
   * - 35
     - Held-out combinations inside the specification's ranges gave a least swing of 345 mV pp against
       420 at the locked corners.
     - low
     - With the oscillator drawn the crossing ss, 1.62 V, 85 C with low resistors gave 328 mV pp. The
       oscillator tails take 20% more current, and the whole generator gives 357 mV pp there.
     - Row swing; the crossed record's whole-generator run at that crossing.
   * - 36
     - A recal pulse that no rising ref_clk edge samples is lost, and the datasheet said that any rising
       edge restarts calibration.
     - low
     - The datasheet asks for recal high for at least two ref_clk cycles.
     - Datasheet. No bench drives a short pulse.
