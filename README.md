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

RESULTS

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
