Carrier hop generator, SKY130
=============================

The carrier hop generator makes the three band-group-1 carriers of a UWB radio (3432, 3960 and 4488 MHz)
for a non-coherent, energy-detection band-hopping receiver, and hops between them in under 2 ns. Three
LC oscillators run all the time, and a differential series-shunt NMOS switch on each one hands its
carrier to a CML combiner, whose source follower drives the mixer's switching quad. The receiver
tolerates 1% of carrier error, so no PLL is needed: a calibration FSM sets each oscillator's 5-bit
capacitor bank at start-up by counting a divide-by-32 prescaler against the 66 MHz reference.

The IP is built from kit devices of the sky130A PDK. The switches, the combiner and the follower form
one drawn cell (hopcore, 28 576 um²), and the oscillator is a second drawn cell (lcvco, 11 498 um²),
used three times. The bias and the prescaler are transistor-level schematics with estimated wire loads,
and the coils are off-core lumped models with a Q of 10. The calibration logic (hopcal) is synthesisable
SystemVerilog, placed and routed on sky130hd.

Block diagram
-------------

::

    ibias ──► bias ──► nb_vco, nb_buf, nb_pre, vbs, vbc (to every block)

    coil1 ── lcvco1 ──► hopswitch1 ──┐
    coil2 ── lcvco2 ──► hopswitch2 ──┼──► combiner ──► follower ──► lo_p, lo_n ──► mixer quad
    coil3 ── lcvco3 ──► hopswitch3 ──┘                     │
              ▲ code1..3        ▲ sel1..3, cal_sel1..3,    └──► prescaler (÷32) ──► div_out
              │                 │ cal_busy                                            │
              └──────── hopcal (FSM and counter) ◄── ref_clk, rst_n, recal ◄──────────┘

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Direction
     - Range
     - Description
   * - vdd
     - supply
     - in
     - 1.62 to 1.98 V
     - analog and logic supply
   * - vss
     - ground
     - in
     - 0 V
     - ground and substrate
   * - ibias
     - analog current
     - in
     - 100 uA
     - reference current into a diode-connected nfet to vss, so the source must leave the pin one
       gate-source voltage above vss
   * - sel1, sel2, sel3
     - digital
     - in
     - 0 to vdd
     - band selects, one-hot, ignored while cal_busy is high
   * - ref_clk
     - digital
     - in
     - 0 to vdd, 66 MHz
     - calibration reference
   * - rst_n
     - digital
     - in
     - 0 to vdd
     - asynchronous reset, low active
   * - recal
     - digital
     - in
     - 0 to vdd
     - a rising edge restarts calibration. Hold recal high for at least two ref_clk cycles.
   * - lo_p, lo_n
     - analog
     - out
     - 0.36 to 0.68 V common mode, 300 mV pp differential or more
     - carrier to the mixer's switching quad, whose gates must be AC coupled
   * - cal_busy
     - digital
     - out
     - 0 to vdd
     - high while calibrating
   * - cal_done
     - digital
     - out
     - 0 to vdd
     - high once a calibration has finished, until the next starts
   * - cal_fault
     - digital
     - out
     - 0 to vdd
     - high when a band's end code misses its target count by more than 1%, or when a band's count
       never came back (that band is then left at code 13)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
   * - vdd (V)
     - 1.62
     - 1.80
     - 1.98
   * - Temperature (C)
     - -40
     - 27
     - 85
   * - ibias (uA)
     -
     - 100
     -
   * - ref_clk (MHz)
     -
     - 66
     -
   * - Select edges, 10 to 90% (ps)
     -
     - 100
     -

The kit specifies its 1.8 V devices from 0 to 1.95 V across any two terminals. At the specification's
highest supply of 1.98 V every device across the supply is therefore 30 mV beyond that range, which the
design cannot avoid with 1.8 V devices. Every device on a tank, bank, tap or lo node stays within
1.95 V at every corner (row stress). The second ratings row, that no device anywhere sees more than
1.95 V or the supply, whichever is higher, is not met: the prescaler's TSPC stages, a bank's on-gates
at a code step, the idle cal_sel inputs and, at 1.98 V, fast logic edges go beyond it (Device voltage
below).

Unless a row says otherwise, the default conditions are the typical corner (tt devices, vdd 1.8 V,
27 C, typical resistors and capacitors), ibias from a pfet mirror of kit devices, selects with 100 ps
edges through 1 kohm, and lo loaded by an AC-coupled switching quad of kit devices with its own replica
bias plus 15 fF a side of wire.

Using the IP
------------

At power-up, vdd and ibias must be settled before rst_n rises, and vbs with them. vbs is a divider with
its bypass and settles with a time constant of about 0.13 us, so we ask for 1 us from a settled supply
and reference to the rising edge of rst_n. If rst_n rises earlier, calibration counts a prescaler that
is not yet running: each such band keeps its reset code, cal_fault rises, and the radio should raise
recal.

After rst_n rises, hopcal raises cal_busy and pre_en and calibrates the three oscillators in turn, band 1
first. For each band it selects that oscillator through cal_sel, searches its code MSB first with five
counts of div_out edges over 256 reference cycles, counts the code next to the last trial, and keeps the
nearer of the two. The whole calibration takes 72.3 us, after which cal_busy falls, cal_done rises and
the prescaler stops. The codes are 13 after reset. The counts for the three carriers are 416, 480 and
544, so one count is 0.24% or less.

The radio selects a band by raising exactly one of sel1 to sel3, and must hold all three low while
cal_busy is high (the switch drivers ignore them then anyway). A hop is an exchange of selects, and the
carrier settles within 2 ns of the new select's edge.

recal is sampled on ref_clk, so it must stay high for at least two reference cycles, and a shorter pulse
can be lost. Calibration then restarts from band 1. The counter is cleared before every window, so a
count still in flight is dropped and never taken as a result of the new run. cal_fault rises when a
band's end code misses its target by more than 1% (more than 4, 4 and 5 counts), which means that the
bank cannot reach that carrier at this corner. The code is then left at the end of the range nearest the
carrier.

cal_fault also rises when a band's count has not come back 64 reference cycles after its window
closed, as with a prescaler that is stopped or never started. That band keeps code 13 and calibration
goes on, so cal_done always rises. With a dead prescaler that is about 15 us after reset or recal, with
all three codes at 13 and cal_fault high.

Electrical characteristics
--------------------------

Every row of the specification, from one ``make test`` (CI) run on a clean clone of commit 3cbaf8c. The
worst figure is over the four corners of the specification (tt, ss_cold: ss at 1.62 V and -40 C with
high resistors and caps, ss_hot: the same at 85 C, ff_cold: ff at 1.98 V and -40 C with low resistors
and caps), with 8 fixed-seed mismatch samples at tt where a row asks for them. The typical figure is
at tt. Extracted oscillators and core means that the three oscillators, the switches, the combiner and
the follower are simulated from their drawn cells' extractions, with their wells' junctions, and the bias
and the prescaler from schematic transistors with estimated wire loads; model means the real-number
model.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Typ
     - Worst
     - Corner
     - Source
   * - Carrier error at the output after the trim search, whole circuit
     - 1.0% max
     - 0.04%
     - 0.38%
     - ss_hot
     - extracted oscillators and core
   * - Carrier error after calibration
     - 1.0% max
     - 0.11%
     - 0.32%
     - ss_hot
     - model
   * - Carrier error before calibration, at code 13 (reported)
     -
     - 0.04%
     - 6.08%
     - ff_cold
     - extracted oscillators and core
   * - Carrier drift over -40 to 85 C after a start-up calibration (reported)
     -
     - 0.18%
     - 0.32%
     - ss_hot
     - extracted oscillators and core
   * - Calibration time from reset
     - 80 us max
     - 72.3 us
     - 72.3 us
     - every corner
     - model
   * - Largest step between adjacent codes, whole generator
     - 1.0% max
     - 0.76%
     - 0.78%
     - ss_hot
     - extracted oscillators and core
   * - Largest step between adjacent codes, oscillator alone (bank bench)
     - 1.0% max
     -
     - 0.79%
     - ss_hot
     - extracted oscillator
   * - Model frequency against the transistors, every code
     - 0.5% max
     - 0.16%
     - 0.19%
     - ss_cold
     - model
   * - Hop amplitude error 2 ns after the select edge
     - 10% max
     - 0.36%
     - 0.75%
     - ss_cold
     - extracted oscillators and core
   * - Hop period error 2 ns after the select edge
     - 2% max
     - 0.21%
     - 0.52%
     - ss_cold
     - extracted oscillators and core
   * - Hop amplitude error 1 ns after the select edge (stretch)
     - 10% max
     - 1.72%
     - 5.86%
     - ss_hot
     - extracted oscillators and core
   * - Hop period error 1 ns after the select edge (stretch, missed)
     - 2% max
     - 1.24%
     - 2.07%
     - ss_hot
     - extracted oscillators and core
   * - Differential output swing, least of the three bands
     - 300 mV pp min
     - 528 mV pp
     - 437 mV pp
     - ss_hot
     - extracted oscillators and core
   * - Unselected carrier at the output
     - -25 dBc max (-35 stretch)
     - -52.1 dBc
     - -44.5 dBc
     - ss_hot
     - extracted oscillators and core
   * - The same, 8 mismatch samples
     - -25 dBc max
     -
     - -52.0 dBc
     - tt
     - extracted oscillators and core
   * - Unselected carrier at the core's output, core alone
     - -25 dBc max
     -
     - -48.2 dBc
     - ss_hot
     - extracted core
   * - Oscillator amplitude change, selected against deselected
     - 5% max
     - 0.54%
     - 1.57%
     - ss_hot
     - extracted oscillators and core
   * - The same, 8 mismatch samples
     - 5% max
     -
     - 0.59%
     - tt
     - extracted oscillators and core
   * - Oscillator start-up, code 31, from 1 mV
     - 30 ns max
     - 3.2 ns
     - 4.5 ns
     - ss_hot
     - extracted oscillators and core
   * - Switch gate time constant
     - 300 ps max
     - 96 ps
     - 116 ps
     - ss_cold
     - extracted oscillators and core
   * - Prescaler ratio, 3.0 to 4.94 GHz at 300 mV pp differential
     - 31.9 to 32.1
     - 32.00
     - 31.998 to 32.010
     - every corner
     - schematic prescaler
   * - Supply power, prescaler off
     - 60 mW max
     - 42.3 mW
     -
     - tt
     - extracted oscillators and core
   * - Worst voltage across two terminals of a device on a tank, bank, tap or lo node
     - 1.95 V max
     - 1.72 V
     - 1.86 V
     - ff_cold
     - extracted oscillators and core
   * - Worst voltage across two terminals of any device, less the higher of 1.95 V and the supply (not met)
     - 0 V max
     - +0.13 V
     - +0.32 V
     - ff_cold
     - extracted oscillators and core
   * - Failed checks of the calibration bench
     - 0
     - 0
     -
     -
     - RTL around the model
   * - Unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL in Icarus
   * - Setup and hold slack of hopcal, three corners with a 5% derate
     - 0 ns min
     -
     - 0.41 ns, 0.10 ns
     -
     - routed on sky130hd
   * - Routing and antenna violations of hopcal
     - 0
     - 0
     -
     -
     - routed on sky130hd

The trim search of that run found code 13 at tt for all three oscillators, 4 at ss_cold, 4, 3 and 3 at
ss_hot, and 25 at ff_cold. The prescaler divides from 3.0 to 4.94 GHz also at nine crossings that no
corner holds (ss and ff at the other end of supply and temperature, each process with the opposite
resistor and cap corner, sf and fs at both ends), and no device on a tank, bank, tap or lo node exceeds
1.95 V at the four 1.98 V crossings (``doc/crossed_corners.rst``). The second ratings row fails there by
0.29 to 0.32 V, for the reasons given under Operating conditions.

Phase noise
-----------

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase noise is
an estimate. The noise bench reads each tank's noise factor from .noise at the balanced operating point,
as the ratio of all the noise at the tank to that of the coil's own loss, and puts it into Leeson's
expression as Lee and Hajimiri give it ("Oscillator phase noise: a tutorial", the section on Leeson's
model), L = 10 log10[(2 F k T / Ps) (w0 / (2 Q dw))^2], with the tank's running frequency and swing,
Ps its mean-square voltage over Rp, and the coil's Q of 10. The estimate is no bound either way. The
pair's noise at its balanced point is more than it gives while switching, which makes the figure high,
but the loaded Q is taken as the coil's own and the tail's noise, which the switching pair turns into
phase noise, is left out, which makes it low.

Estimated single-sideband phase noise at 1 MHz offset, at code 13 with all three oscillators selected
(the noise bench, ``signoff sim`` at each corner, extracted oscillators and core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 1 (dBc/Hz)
     - Band 2 (dBc/Hz)
     - Band 3 (dBc/Hz)
     - Noise factor F, bands 1 to 3
   * - tt
     - -119.4
     - -118.4
     - -117.5
     - 7.7, 6.8, 6.1
   * - ss_cold
     - -120.2
     - -119.2
     - -118.2
     - 7.6, 6.7, 6.0
   * - ss_hot
     - -118.3
     - -117.1
     - -115.9
     - 6.9, 6.1, 5.5
   * - ff_cold
     - -119.7
     - -118.9
     - -118.1
     - 10.7, 9.2, 8.1

Current of each block
---------------------

At tt, from the operating-point run (``make op``, schematic transistors, ``doc/operating_point.rst``),
the whole generator from the CI run's power row (extracted oscillators and core), and the prescaler from
its bench in the CI run.

.. list-table::
   :header-rows: 1

   * - Block
     - Current (mA)
   * - Each oscillator tail
     - 4.42
   * - Each combiner tail
     - 1.77
   * - Each follower sink (two)
     - 1.71
   * - Whole generator, prescaler off (42.3 mW at 1.8 V)
     - 23.5
   * - Prescaler while pre_en is high
     - 8.1
   * - Prescaler while pre_en is low
     - 0.00015

Measurement definitions
-----------------------

Carrier error
   The whole generator runs a trim search at the corner, which selects each oscillator in turn as the
   FSM does and keeps each one's nearest code, then the hop sequence 1, 2, 3, 1, 3, 2, 1 in dwells of
   6.5 ns. The error is the worst of each dwell's settled period at lo against its carrier, and of 32
   times the div_out frequency counted from two reference cycles after pre_en rises.

Hop
   From the 50% point of the new select at the pin to the first output cycle (cut at rising zero
   crossings of lo_p - lo_n) that starts 1 ns or 2 ns later. Its peak to peak and period are compared
   with the mean of the same band's settled cycles from 4.5 ns after the edge to the end of the dwell.

Swing
   The mean peak to peak of lo_p - lo_n over the settled cycles of each dwell, least of the three bands.

Unselected carrier
   The whole generator at code 13, each band selected for a dwell of 16 to 17 ns. Over the last 13 ns of
   each dwell, lo_p - lo_n is resampled evenly, weighted with a 4-term Blackman-Harris window and read by
   a Fourier sum at each unselected oscillator's frequency, as measured at its own tank in that dwell.
   The figure is the worst of these in dB against the selected carrier.

Amplitude change
   After the start-up run at code 31, which serves as the lead-in, the code steps to 13 and bands 1, 2, 3
   and 1 are selected in dwells ending at 21.5, 24.5, 27.5 and 30.5 ns. Each tank's differential peak to
   peak over the last 1 ns of the dwell in which it is selected is compared with the mean of two
   deselected readings placed symmetrically about it in time. No figure is given when those two differ
   by more than 0.3%, because the tank would still be settling.

Start-up
   The time for every tank at code 31, with every switch off, to grow from 1 mV of imbalance to 90% of
   its settled swing.

Gate time constant
   The slowest of the M1, M3 and M2 gate edges, each 10 to 90% of the supply over ln 9. Each edge is
   found by its 50% crossing after its own select edge, and its 10 and 90% crossings are the last before
   and the first after that, so ripple on an on gate is not taken for an edge.

Supply power
   The mean of vdd times its current over the last 4 ns of the hop run's first dwell, band 1 selected
   and the prescaler off.

Prescaler ratio
   Input sinusoids of 0.075 V a side about 0.6 V (300 mV pp differential) through 100 ohm a side. The
   ratio is 64 input periods against 2 output periods, after 5 ns of settling, so one lost or extra
   input edge reads as 31.5 or 32.5.

Bank step, spread and drift
   The three oscillators selected side by side, at every code, each read at its own tank. The step is the
   largest between adjacent codes, the spread is each carrier's error at code 13, and the drift is the
   change at the calibrated code between the corner's temperature and -40 or 85 C.

Model agreement and calibration
   The model takes L from the coil, C0 from code 0, each bit's capacitance from its one-hot code, its
   amplitude against code from every code, and its amplitude pull from code 31, at the same corner, and
   is compared with the transistors at all 32 codes. The calibration logic then
   calibrates the model from reset in Icarus. The carrier error after calibration is that of the model
   at the end codes.

Device voltage
   The stress bench flattens the netlist that it simulates and reads every MOSFET of the generator over
   a run with the prescaler running at code 0 and each band selected in turn, then with the prescaler
   off at code 31 and the bands selected again. Row stress is the worst voltage between any two
   terminals of a device with a terminal on a tank, a bank node, a tap or lo. Row stress_anywhere is the
   worst of that voltage less the higher of 1.95 V and the supply, over every device.

Curves
------

.. figure:: frequency_code.png

   Frequency against code for the three oscillators at tt, ss_hot and ff_cold, extracted oscillators
   and core (points) and model (lines).

.. figure:: hop.png

   A hop from band 3 to band 1 at tt, extracted oscillators and core.

.. figure:: spectrum.png

   The output spectrum with band 1 selected at tt, extracted oscillators and core.

.. figure:: calibration.png

   Calibration from reset on the model at tt.

.. figure:: hopcore.png

   The drawn core: three switches over their combiner columns, the loads and the follower at the right.

.. figure:: lcvco.png

   The drawn oscillator: the tank pins at the top on metal 5, the pair and the fixed capacitor, the bank
   with bit 4 first, the gate rail's capacitor over the bank resistors, and the bit inverters.

The curves are drawn by ``scripts/plots.py`` (``make plots``) from ``signoff sim`` runs of the top and iso
benches at tt and of the model bench at tt, ss_hot and ff_cold, on the extracted oscillators and core
with the sources of commit ec18900, and the layout pictures by ``scripts/layout_png.py`` from
``make layout``.
