# Carrier hop generator

A SKY130 IP that makes the three band-group-1 carriers of a UWB radio (3432, 3960 and 4488 MHz) for a
non-coherent, energy-detection band-hopping receiver, and hops between them in under 2 ns. The receiver
tolerates 1% of carrier error, so three LC oscillators run all the time and a switch network picks one, in
place of a PLL. Each oscillator is tapped by a differential series-shunt NMOS switch, after "UWB
Fast-Hopping Carrier Frequency Generator" (Marzuki, Sauli and Md Shakaff), sections 2.2 and 2.3: a series
device M1 carries the carrier, and when the branch is off an input shunt M3 closes across the tap, so the
oscillator sees nearly the same load either way. A CML combiner and a source follower drive the mixer's
switching quad, and a divide-by-32 prescaler lets a calibration FSM set each oscillator's 5-bit bank
against the 66 MHz reference.

```
ibias ──► bias ──► nb_vco, nb_buf, nb_pre, vbs, vbc (to every block)

coil1 ── lcvco1 ──► hopswitch1 ──┐
coil2 ── lcvco2 ──► hopswitch2 ──┼──► combiner ──► follower ──► lo_p, lo_n ──► mixer quad
coil3 ── lcvco3 ──► hopswitch3 ──┘                     │
          ▲ code1..3        ▲ sel1..3, cal_sel1..3,    └──► prescaler (÷32) ──► div_out
          │                 │ cal_busy                                            │
          └──────── hopcal (FSM and counter) ◄── ref_clk, rst_n, recal ◄──────────┘
```

## Results

The datasheet, `doc/datasheet.rst`, gives the pins, the operating conditions, how to use the IP, every
row with its typical and worst figure, the phase noise estimate, the current of each block, the
measurement definitions and the curves.

Every figure below comes from one run of `make test` (`.ci/run`) on a clean clone at commit 3cbaf8c, with
an empty HOME. The drawn core's and the oscillator's configurations ended SIGNOFF PASS, and the
generator's and the crossed corners' SIGNOFF OPEN, with the second device-ratings row as their only open
item (below). The oscillators, the switches, the combiner and the follower are simulated from their
extractions (fingers merged, every capacitor kept, the wells' junctions added); the bias and the prescaler
are schematic transistors with estimated wire loads. signoff prints "on the schematic" for every row of
a configuration of kind models, whatever the netlist of its cells. The worst corner is named.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Carrier error after the trim search, whole circuit | at most 1.0% | 0.38% | ss_hot | extracted oscillators and core |
| Carrier error at tt alone | at most 1.0% | 0.04% | tt | extracted oscillators and core |
| Carrier error after calibration | at most 1.0% | 0.32% | ss_hot | model |
| Carrier error before calibration, at code 13 (reported) | | 6.08% | ff_cold | extracted oscillators and core |
| Carrier drift over -40 to 85 C after calibration (reported) | | 0.32% | ss_hot | extracted oscillators and core |
| Calibration time from reset | at most 80 us | 72.3 us | every corner | model |
| Largest step between adjacent codes, whole generator (model bench) | at most 1.0% | 0.78% | ss_hot | extracted oscillators and core |
| Largest step between adjacent codes, oscillator alone (bank bench) | at most 1.0% | 0.79% | ss_hot | extracted oscillator |
| Model against the transistors, every code | at most 0.5% | 0.19% | ss_cold | model |
| Hop amplitude error 2 ns after the select edge | at most 10% | 0.75% | ss_cold | extracted oscillators and core |
| Hop period error 2 ns after the select edge | at most 2% | 0.52% | ss_cold | extracted oscillators and core |
| Hop amplitude error at 1 ns (stretch) | at most 10% | 5.86% | ss_hot | extracted oscillators and core |
| Hop period error at 1 ns (stretch, missed) | at most 2% | 2.07% | ss_hot | extracted oscillators and core |
| Least output swing | at least 300 mV pp | 437 mV pp | ss_hot | extracted oscillators and core |
| Unselected carrier at the output | at most -25 dBc | -44.5 dBc | ss_hot | extracted oscillators and core |
| The same, 8 mismatch samples | at most -25 dBc | -52.0 dBc | tt | extracted oscillators and core |
| The same, against the stretch limit | at most -35 dBc | -44.5 dBc | ss_hot | extracted oscillators and core |
| Unselected carrier, core alone (core bench) | at most -25 dBc | -48.2 dBc | ss_hot | extracted core, oscillators for its drive |
| Oscillator amplitude change, selected against deselected | at most 5% | 1.57% | ss_hot | extracted oscillators and core |
| The same, 8 mismatch samples | at most 5% | 0.59% | tt | extracted oscillators and core |
| Oscillator start-up, code 31, 1 mV imbalance | at most 30 ns | 4.5 ns | ss_hot | extracted oscillators and core |
| Switch gate time constant | at most 300 ps | 116 ps | ss_cold | extracted oscillators and core |
| Prescaler ratio, 3.0 to 4.94 GHz at 300 mV pp differential | 31.9 to 32.1 | 31.998 to 32.010 at 24 points | every corner | schematic prescaler |
| Power with the prescaler off | at most 60 mW | 42.3 mW | tt | extracted oscillators and core |
| Failed checks of the calibration bench | 0 | 0 | | RTL around the model |
| Unknown outputs after reset | 0 | 0 | | RTL in Icarus |
| hopcal setup and hold slack, three corners, 5% derate | at least 0 ns | 0.41 ns and 0.10 ns | | routed on sky130hd |
| hopcal routing and antenna violations | 0 | 0 | | routed on sky130hd |
| Worst voltage across two terminals of a device on a tank, bank, tap or lo node (project row) | at most 1.95 V | 1.86 V | ff_cold | extracted oscillators and core |
| Worst voltage across two terminals of any device, less the higher of 1.95 V and the supply (project row, open) | at most 0 V | +0.32 V | ff_cold | extracted oscillators and core |

The trim search found code 13 at tt for all three oscillators, 4 at ss_cold, 4, 3 and 3 at ss_hot, and 25
at ff_cold, and the prescaler check after pre_en read band 1 within 0.19% at every corner.

Two rows are missed. The second device-ratings row of the project, that no device anywhere sees more
than 1.95 V or its supply, whichever is higher, is open (`signoff/pending`). It holds at ss_cold and ss_hot,
and fails by 0.13 V at tt and 0.32 V at ff_cold, and by 0.29 to 0.32 V at the four 1.98 V crossings. The
TSPC stages' dynamic nodes go beyond both rails by the charge that the clocked devices inject as they turn
off, a bank's on-gates dip 0.26 V below ground when every bit turns on at once, and the idle cal_sel
inputs dip 0.18 V below ground at each select edge. At 1.98 V the row leaves no room beyond the rails,
where fast logic edges also overshoot by 50 to 120 mV. Three attempts on the TSPC stage are recorded in
`doc/failures.rst`. The other miss is a stretch row, which gates nothing: the period 1 ns after a hop is
2.07% off at ss_hot against the 2% aimed for. It was 1.65% there before the oscillator tails were raised
by 20% for the swing at the crossing ss, 1.62 V, 85 C with low resistors.

The crossed record, `doc/crossed_corners.rst`, was made by `make crossed` on a clean clone at commit
ec18900, whose circuits, layouts and benches are those of 3cbaf8c. Every figure held at every crossing
except the second ratings row (+0.29 to +0.32 V at the 1.98 V crossings and +0.015 V at ss, 1.62 V, -40 C
with low resistors). The whole generator gave 357 mV pp at ss, 1.62 V, 85 C with low resistors, and the
core bench 363 mV pp, each at least the 345 mV pp that the held-out combinations left.

All four planted faults are caught. The input shunt M3 entered with one finger in place of four (in the
schematic and the layout script alike) fails amplitude_change, but only because at tt, ss_cold and
ss_hot the tank's two deselected readings differ by more than 0.3% and the bench gives no figure; at
ff_cold it reads 2.23% and passes. The output shunt's gate wired to the M3 gate track in the layout script
fails LVS. Bank bit 4's capacitors drawn at bit 3's width (in the layout script and the schematic) fail
bank_step in the generator's model bench (4.8 to 5.3%) and on the oscillator's bank bench. A search step
that keeps a bit in the wrong direction fails the calibration bench.

The operating point of every current source at every corner is in `doc/operating_point.rst`, made by
`make op` on schematic transistors at commit 3cbaf8c with the op bench's tail probe mended. Two plan figures
are missed there, with no row affected: M1's overdrive at the peak of its channel is 0.02 V at ss_cold
against the 0.3 V that the plan aimed for (0.13 V before the oscillator tails were raised), and the
combiner tails keep 0.101 V of headroom at ss_hot.

![Hop from band 3 to band 1](doc/hop.png)

![Output spectrum with band 1 selected](doc/spectrum.png)

The plots are drawn by `scripts/plots.py` (`make plots`) from the top and iso benches at tt and the model
bench at tt, ss_hot and ff_cold, on the extracted oscillators and core, at commit ec18900. The datasheet
holds the others.

## Running it

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice 45, Magic, Netgen, Icarus Verilog, Yosys,
OpenROAD with its flow scripts under `$FLOW_HOME`, Python 3 with pip, GNU make, patch and `signoff`, the
project's sign-off command, which is installed on the design machines. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list
(`signoff/pending`). `make setup` installs the Python packages of `requirements.txt`.

The generator at the typical corner (the trim search, the hop sequence and the prescaler check on the
extracted oscillators and core, about 4 CPU-minutes):

    make setup top

The tests, which CI runs (`.ci/run`): the measurement tests, the layouts and their extractions, then
`signoff run` on every configuration in `signoff/`, then the pending list:

    make setup test

The run at commit 3cbaf8c took 15 minutes 1 second on this machine's 8 cores and 89.0 CPU-minutes (user
and system time of `time bash .ci/run`), so a machine with 2 cores needs about 45 minutes. `make
signoff` prints each configuration's own time:

| Configuration | On the clock | CPU (user and system) | What it runs |
|---|---|---|---|
| hopgen | 11 min 44 s | 74.4 min | every locked row of the generator at 4 corners, 8 mismatch samples for two rows, and three faults |
| lcvco | 1 min 11 s | 6.9 min | DRC, LVS, the bank bench at 4 corners, and its fault |
| crossed | 1 min 7 s | 4.9 min | the prescaler at 9 crossings and 2 frequencies, the stress bench at 4 |
| hopcore | 44 s | 2.4 min | DRC, LVS, the core bench at 4 corners, and its fault |

The measurement tests, the setup and the two layouts with their extractions take the other 0.4 CPU-minutes.
Two later runs on clean clones gave the same figure in every row: at commit 6c73c7d (the layout scripts'
shared gate-pad procedure, whose GDS XOR is empty, the fault patches' offsets, two rows' descriptions and
the docs) in 16 minutes 24 seconds and 97.2 CPU-minutes, and at commit 033e331 (the core bench's coil
lines from the model bench) in 15 minutes 55 seconds and 94.1 CPU-minutes (hopgen 78.2, lcvco 7.0,
crossed 5.4, hopcore 3.2). The CPU time varies with the machine's load.
The longest single runs, each measured by `signoff sim` at one corner on this machine with the present
design: the top bench 3.2 to 3.8 CPU-minutes a corner (trim search and hop sequence, serial), the flow
2.8, the iso bench 0.9 a run (4 corners and 8 samples), the stress bench 0.8 to 0.9, the model bench 0.9
(two ngspice runs side by side), the bank bench 0.8, the core bench 0.7, the calibration bench 0.6 and the
osc bench 0.6 a run (4 corners and 8 samples).

| Target | What it does |
|---|---|
| `make top` | the whole generator at the typical corner (trim search, hop sequence, prescaler check) |
| `make layout`, `make extract` | the drawn core and oscillator into `build/layout`, and their merged extractions into `build/extracted` |
| `make crossed` | each block's shortest bench at the crossed corners, into `doc/crossed_corners.rst` |
| `make op` | the operating point of every current source at every corner, into `doc/operating_point.rst` |
| `make plots` | the datasheet's curves: `doc/hop.png`, `doc/spectrum.png`, `doc/frequency_code.png` and `doc/calibration.png`, and the layouts `doc/hopcore.png` and `doc/lcvco.png` |
| `make noise` | the phase noise estimate of the three oscillators at every corner |

## The model and the calibration logic

`model/hopgen_model.sv` is a real-number model for Icarus. Each oscillator runs at
f = (1 - pull (A(0) / A(code) - 1)) / (2 pi sqrt(L (C0 + the bit capacitances that the code switches
in))), with A its amplitude against code, and a hop hands lo to the new band after the driver delay and
the gate's time constant, then relaxes its amplitude with 2Q/w from the deselected to the selected
value. The pull carries the fall of frequency with the tank's swing as bits and their switches' loss come
in. The model bench (`benches/model.py`) runs the three oscillators selected side by side at every code,
at the same corner, fits C0 to code 0, the bits to the one-hot codes and the pull to code 31, compares
the model with every code, and then lets the calibration logic calibrate the model from reset.

`logic/hopcal.sv` is the calibration FSM on ref_clk with a 10-bit counter on div_out, a two-flop
synchroniser for the count window, and a done flag that returns through a second synchroniser. The
counter side is cleared from ref_clk before every window, so a late or missing count can never be taken
as the result of a later window. Each count has a watchdog: a result that has not come back 64 reference
cycles after its window closed leaves that band at code 13, raises cal_fault and lets calibration go on,
so a dead prescaler ends calibration within about 15 us instead of holding cal_busy high for ever. Its
bench (`benches/fsm_tb.sv`, run by `benches/fsm.py`) checks it around the model with targets at code 0,
just past code 0, at code 31, between codes and beyond the range for every band, with recal raised in a
count window, in the neighbour count, in settling and on each cycle between a window's close and its
result, and with div_out dead from reset, stopping inside a window, stopping and resuming, recal during a
dead count, and dead for three windows before a recal with div_out running. The reset test
(`benches/reset_tb.sv`) fails on any unknown output. `benches/flow.py` takes hopcal through the stock
OpenROAD flow on sky130hd (`flow/`), repairs with three corners loaded and times the routed design at
ss_n40C_1v60 and ss_100C_1v60 with maximum RC and ff_n40C_1v95 with minimum RC, with a 5% derate,
ref_clk at 15.15 ns and div_out at 6.0 ns. sky130hd is slower cold than hot at 1.60 V, so the cold slow
corner sets the setup slack. It has 633 cells on a 127 um square die.

## The drawn core

The three switches, the combiner and the follower are drawn as one cell, hopcore, by one Magic script
(`layout/hopcore.tcl`) from the kit's device generators, and checked and extracted whole, so the coupling
between branch leads and from the tank feeds reaches every run that uses it. Each switch cell stands over
its own combiner column: tap capacitors on top, the M1 pair mirrored about the branch axis with M3 on it,
the output shunt M2 and the bias and gate resistors below, then the select logic. The combiner's coupling
capacitors sit right under the switch outputs, the loads and the follower at the right, and lo leaves
on the right edge as a pair. The tap feeds have vss shields on metal 4 between them and between
branches. M1, M3 and M2 sit in an isolated p-well at vbs and the followers in their own at lo, each in
deep n-well with an n-well ring tied to vdd.

Each combiner pair is one row of 22 fingers on the branch axis: units of two fingers about a shared
drain alternate between the two halves, and a dummy finger at each end has its sides on the tail and its
gate on the ring. Every MIM capacitor is four equal units, two by two, and the two sides of a branch
are mirror images: the taps are units of 3.17 by 3.17 um (22.5 fF) and the coupling capacitors units of
5.5 by 8.78 um (102 fF).

![The drawn core](doc/hopcore.png)

`make layout` writes `build/layout/hopcore.gds`, and `make extract` matches it to the schematic
(`circuits/hopcore.spice`) with `signoff extract` and merges each transistor's fingers into one device,
keeping every capacitor (`scripts/merge_fingers.py`). The generator's benches simulate that merged
netlist, so estimated wire loads stay only on the leads between blocks (`port_loads` in
`circuits/hopgen.spice`): the tank feeds, the tank pins to the coils and lo.

Magic's extraction leaves out the junction between an isolated p-well and its deep n-well. Every run
adds it for each drawn well, with its drawn area and perimeter, on the node the well is tied to: lo for
the followers, vbs for the switches and the tail for each oscillator pair. We use the kit's junction model
without its series resistor, which has the same capacitance: the resistive one puts a few pico-ohm in
series with these wells and stops the oscillators' transient on a time step too small.

## The drawn oscillator

The oscillator, lcvco, is drawn by `layout/lcvco.tcl` from the kit's device generators, with the drawing
procedures that it shares with the core in `layout/common.tcl`. It is one cell of 70.2 by 163.8 um, used
three times, and its coil stays outside. The tank pins sit at the top on metal 5, on two buses that run
down each side over the capacitor arrays, and the two tank halves are mirror images about the pair's
axis. The cross-coupled pair is one row of sixteen fingers, interdigitated in units of two with a dummy
finger at each end, in an isolated p-well on deep n-well tied to the tail and closed by an n-well ring
at vdd. The fixed capacitor's two mirrored halves sit beside it and the tail below. The bank follows
with bit 4 first: bit k has 2^k MIM units a side, in arrays either side of its switch on the axis. The
bleed and park resistors, straight 0.35 um stripes in series, lie under the gate rail's 4.7 pF
capacitor, and the bit inverters and the rail divider sit below that.

![The drawn oscillator](doc/lcvco.png)

`make extract` matches the cell to `circuits/lcvco.spice` and merges its fingers into
`build/extracted/lcvco_merged.spice`, which every run of the generator uses. The wiring adds about 93 fF
to each tank at code 0, so the fixed capacitor is sized on the extraction: the schematic oscillator alone
now runs about 6% high. `signoff/lcvco.toml` holds bank_step on the bank bench (`benches/bank.py`): the
extracted oscillator on each of the three coils, selected through its switch into the combiner, with the
generator's lead loads and the well junction, at every code.

The bias block and the prescaler are still schematics. Until they are drawn they carry estimated wire
loads on their inner nets and on the bias lines to the blocks, at 0.1 fF/um.

## Crossed corners

`make crossed` runs each block's shortest bench at nine crossings that no locked corner holds (ss and ff
at the other supply and temperature end, each process with the opposite resistor and cap corner, and sf
and fs at both ends) and writes `doc/crossed_corners.rst`, failures too. The cases that once failed
there and were mended are rows of `signoff/crossed.toml`, which CI runs: the prescaler's ratio and its
first divider's tail headroom at all nine, and the device voltages at the four 1.98 V crossings. The
whole generator is too long for CI at a crossing, so it runs once in the record, at ss, 1.62 V, 85 C with
low resistors, where its swing is least.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one block a file, hand-written SPICE; `hopcore.spice` is the drawn core, `hopgen.spice` wires the generator with the estimated leads and the well junctions |
| logic | the calibration logic, `hopcal.sv` |
| model | the real-number model, `hopgen_model.sv` |
| flow | the OpenROAD flow settings and timing scripts for hopcal |
| layout | the Magic scripts that draw the core and the oscillator, and their shared drawing procedures |
| benches | ngspice decks, the logic and model testbenches, and the Python measurements that the benches run |
| signoff | the signoff configurations, the locked limits and the pending list |
| tests | tests of the measurements and scripts, with their inputs in `tests/cases` and the planted faults in `tests/faults` |
| scripts | finger merging, and the generators of committed tables and pictures |
| doc | datasheet, design review, failures, operating point, crossed corners, pictures |
