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
          └──────── hopcal (FSM and counter, not built yet) ◄── ref_clk ◄──────────┘
```

## Results

RESULTS_TABLE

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

![The drawn core](doc/hopcore.png)

`make layout` writes `build/layout/hopcore.gds`, and `make extract` matches it to the schematic
(`circuits/hopcore.spice`) with `signoff extract` and merges each transistor's fingers into one device,
keeping every capacitor (`scripts/merge_fingers.py`). The generator's benches simulate that merged
netlist, so the estimated wire loads stay only on the core's outer ports: the tank feeds and lo. Two
items of the plan's matching are not drawn: the combiner pairs are two mirrored devices, not interdigitated
with dummies, and the MIM capacitors are single plates, not unit cells.

The prescaler and the oscillators stay schematic, with estimated wire loads.

## Crossed corners

`make crossed` runs each block's shortest bench at nine crossings that no locked corner holds (ss and ff
at the other supply and temperature end, each process with the opposite resistor and cap corner, and sf
and fs at both ends) and writes `doc/crossed_corners.rst`, failures too. Three cases failed there and were
mended, and each is now a row of `signoff/crossed.toml`, which CI runs: the prescaler (two limiter stages
and a DC-coupled converter did not divide at the low-resistor crossings), its first divider's tail
headroom, and the device voltages at the 1.98 V crossings. A fourth, the swing at ss, 1.62 V, 85 C with low
resistors (240 mV pp on the whole generator), was mended with 4 mA oscillator tails and 90 fF taps. Its
bench is the whole generator, which is too long for CI at a crossing, so it is recorded in
`doc/crossed_corners.rst` and not held by a row.

## Running it

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice 45, Magic, Netgen, Python 3 and `signoff`,
the project's sign-off command, which is installed on the design machines. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list (`signoff/pending`).

The tests, which CI runs: the measurement tests, the layout and its extraction, then `signoff run` on
every configuration in `signoff/` (the generator, the drawn core and the crossed corners), then the
pending list.

    make setup test

CI_TIME

| Target | What it does |
|---|---|
| `make top` | the whole generator at the typical corner (trim search, hop sequence, prescaler check) |
| `make layout`, `make extract` | the drawn core into `build/layout`, and its merged extraction into `build/extracted` |
| `make crossed` | each block's shortest bench at the crossed corners, into `doc/crossed_corners.rst` |
| `make op` | the operating point of every current source at every corner, into `doc/operating_point.rst` |
| `make plots` | `doc/hop.png`, `doc/spectrum.png` and `doc/hopcore.png` |

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one block a file, hand-written SPICE; `hopcore.spice` is the drawn core, `hopgen.spice` wires the generator |
| layout | the Magic script that draws the core |
| benches | ngspice decks and the Python measurements that the benches run |
| signoff | the signoff configurations, the locked limits and the pending list |
| tests | tests of the measurements and scripts, with their inputs in `tests/cases` and the planted faults in `tests/faults` |
| scripts | finger merging, and the generators of committed tables and pictures |
| doc | design review, failures, operating point, crossed corners, pictures |
