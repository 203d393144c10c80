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

Every figure below comes from one run of `make test` (`signoff run signoff/hopgen.toml`, verdict SIGNOFF OPEN)
on a clean clone at commit 658837b, with every block as schematic transistors and estimated wire loads.
No block is drawn yet, so the rows that the specification holds on the extracted core are met on the
schematic only. The worst corner is named.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Carrier error after the trim search, whole circuit | at most 1.0% | 0.34% | ff_cold | schematic |
| Carrier error at tt alone | at most 1.0% | 0.07% | tt | schematic |
| Hop amplitude error 2 ns after the select edge | at most 10% | 0.58% | ff_cold | schematic |
| Hop period error 2 ns after the select edge | at most 2% | 0.18% | ss_hot | schematic |
| Hop amplitude error at 1 ns (stretch) | at most 10% | 2.4% | ss_hot | schematic |
| Hop period error at 1 ns (stretch) | at most 2% | 1.26% | ss_hot | schematic |
| Least output swing | at least 300 mV pp | 326 mV pp | ff_cold | schematic |
| Unselected carrier at the output | at most -25 dBc | -49.3 dBc | ff_cold | schematic |
| The same, 8 mismatch samples | at most -25 dBc | -52.0 dBc | tt | schematic |
| Oscillator amplitude change, selected against deselected | at most 5% | 3.5% | ff_cold | schematic |
| The same, 8 mismatch samples | at most 5% | 2.2% | tt | schematic |
| Oscillator start-up, code 31, 1 mV imbalance | at most 30 ns | 5.4 ns | ss_hot | schematic |
| Switch gate time constant | at most 300 ps | 84 ps | ss_hot | schematic |
| Prescaler ratio, 3.0 to 4.94 GHz at 300 mV pp | 31.9 to 32.1 | 32 at all 24 points | every corner | schematic |
| Power with the prescaler off | at most 60 mW | 42.5 mW | tt | schematic |

The calibration rows (model), the logic rows and the flow rows have no bench yet and stand on the pending
list, with the layouts, three of the four planted faults and the datasheet. The one planted fault so far,
an input shunt M3 drawn at a tenth of its width, is caught by that run (a `signoff sim` of the osc bench
at tt on a patched copy read 10.9% of amplitude change).

The trim search of the same run found codes 13 at tt, 4 to 5 at the ss corners and 23 to 24 at ff_cold.
At about 0.6% a code, the reset code is then roughly 5% low at the ss corners and 6 to 7% high at ff_cold,
inside the bank's span of +9% to -9.7% at tt (these spreads are estimated from the codes, not measured). The operating point of every current source at every corner is in `doc/operating_point.rst`. One plan
figure is missed there: M1's overdrive at the peak of its channel is 0.23 V at ss_cold against the 0.3 V
that the plan aimed for, with no row affected.

![Hop from band 3 to band 1](doc/hop.png)

![Output spectrum with band 1 selected](doc/spectrum.png)

The two plots are drawn by `scripts/plots.py` (`make plots`) from the top and iso benches at tt, schematic.

## Running it

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice 45, Python 3 and `signoff`, the project's
sign-off command, which is installed on the design machines. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list
(`signoff/pending`).

The whole generator at the typical corner (trim search, hop sequence, prescaler check), about 15 CPU
minutes:

    make setup top

The tests, which CI runs: the measurement tests, then `signoff run` on every configuration in `signoff/`,
then the pending list.

    make setup test

`make op` writes the operating-point table (`doc/operating_point.rst`) at every corner.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one block a file, hand-written SPICE; `hopgen.spice` wires the core |
| benches | ngspice decks and the Python measurements that the benches run |
| signoff | the signoff configuration, the locked limits and the pending list |
| tests | tests of the measurements, with their inputs in `tests/cases` |
| scripts | generators of committed tables |
| doc | design review, failures, operating point |
