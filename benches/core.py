"""Core bench: the drawn core fed with its own oscillators' swing at this corner, each band selected in turn."""

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
import spur  # noqa: E402
import waves  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BANDS = (1, 2, 3)
RESET_CODE = 13

# The feeds are ideal sines, so each unselected carrier is read at its drive frequency.
CARRIERS = {1: 3432e6, 2: 3960e6, 3: 4488e6}

# oscillator run (s)
# The three oscillators run at the reset code with every band selected, each tank started with about
# 24 mA in its coil (60 mV a side in the operating point, which the coil shorts). The swing is read
# over the last 2 ns with 4 ps steps. nb_vco is still settling then, and at tt the swing reads 0.6%
# above its value 30 ns in. The oscillator comes from the same merged extraction that the generator's
# benches simulate (make extract), because its schematic alone runs about 7% higher in swing.
OSCILLATOR = os.path.join(ROOT, "build", "extracted", "lcvco_merged.spice")
OSCILLATOR_STEP = 4e-12
OSCILLATOR_STOP = 14e-9
SWING_FROM = 12e-9
KICK = 0.06

# driven run
# Each side is a sine about vdd, antiphase on the two sides, behind half the tank's resistance at
# resonance (Q w L = 569, 497 and 440 ohm differential at Q = 10).
SOURCE_OHMS = {1: 285, 2: 248, 3: 220}
# band selected in each dwell, and the settled window read in it (s), the select edges between them
DWELLS = [(1, 3e-9, 15e-9), (2, 18e-9, 30e-9), (3, 33e-9, 45e-9)]
HOPS = (15e-9, 30e-9)
DRIVEN_STOP = 45e-9
DRIVEN_STEP = 3e-12
# the drive that the driven run applied must give back the oscillators' swing this closely
DRIVE_TOLERANCE = 0.005


# decks

def common_lines(title, environment):
    return [f"* {title}", f'.include "{environment["SIGNOFF_HEADER"]}"', f'.include "{environment["SIGNOFF_NETLIST"]}"',
            f'.include "{ROOT}/circuits/hopgen.spice"', f'.include "{ROOT}/circuits/bias.spice"',
            f'.include "{ROOT}/benches/mixer_quad.spice"', f'.include "{ROOT}/benches/reference_current.spice"',
            "vdd vdd 0 {vdd}", "xref vdd ibias reference_current",
            "xbias vdd 0 ibias nb_vco nb_buf nb_pre vbs vbc bias",
            "xmix vdd 0 lo_p lo_n mixer_quad"]


def oscillator_deck(environment):
    """The three oscillators on their coils, loaded by the core with every band selected, as in the generator."""
    vdd = float(environment["SIGNOFF_VDD"])
    if not os.path.exists(OSCILLATOR):
        raise waves.MeasureError(f"no {OSCILLATOR}: the oscillator is not extracted")
    lines = common_lines("core bench: the oscillators at the reset code, every band selected", environment)
    lines.append(f'.include "{OSCILLATOR}"')
    coils = model.coils()
    lines += [coils[band][0] for band in BANDS]
    for band in BANDS:
        bits = " ".join(f"code{band}_{bit}" for bit in range(5))
        lines.append(f"xvco{band} vdd 0 tank{band}_p tank{band}_n vtail{band} nb_vco {bits} lcvco")
        lines += [f"rc{band}{bit} {'vdd' if RESET_CODE >> bit & 1 else '0'} code{band}_{bit} 1k" for bit in range(5)]
        lines += [f"rs{band} vdd sel{band} 1k", f"rcs{band} cal_sel{band} 0 1k"]
    lines += ["rcb cal_busy 0 1k",
              "xcore vdd 0 feed1_p feed1_n feed2_p feed2_n feed3_p feed3_n sel1 sel2 sel3 cal_sel1 cal_sel2 cal_sel3",
              "+ cal_busy vbs vbc nb_buf lo_p lo_n hopcore",
              "xloads tank1_p tank1_n tank2_p tank2_n tank3_p tank3_n feed1_p feed1_n feed2_p feed2_n feed3_p feed3_n",
              "+ lo_p lo_n vbs vtail1 vtail2 vtail3 vdd 0 port_loads"]
    lines += [f".ic v(tank{band}_p)={vdd + KICK:.6g} v(tank{band}_n)={vdd - KICK:.6g}" for band in BANDS]
    lines += [".control", "save " + " ".join(f"v(tank{band}_p) v(tank{band}_n)" for band in BANDS),
              f"tran {OSCILLATOR_STEP * 1e12:g}p {OSCILLATOR_STOP * 1e9:g}n 0 {OSCILLATOR_STEP * 1e12:g}p",
              "set wr_singlescale", "set wr_vecnames",
              *(f"let tank{band} = v(tank{band}_p) - v(tank{band}_n)" for band in BANDS),
              "wrdata tanks.txt tank1 tank2 tank3", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drive_amplitude(swing):
    """Amplitude a side of an antiphase drive whose differential peak to peak is swing."""
    if not swing > 0:
        raise waves.MeasureError(f"no drive from a swing of {swing} V")
    return swing / 4


def driven_deck(environment, amplitudes):
    """The core alone, each feed driven at its carrier with amplitudes[band] a side, every band selected in turn."""
    vdd = float(environment["SIGNOFF_VDD"])
    lines = common_lines("core bench: the core driven at its oscillators' swing, each band selected in turn", environment)
    lines += ["xcore vdd 0 feed1_p feed1_n feed2_p feed2_n feed3_p feed3_n sel1 sel2 sel3",
              "+ cal_sel1 cal_sel2 cal_sel3 cal_busy vbs vbc nb_buf lo_p lo_n hopcore"]
    for band in BANDS:
        hertz, amplitude, ohms = CARRIERS[band], amplitudes[band], SOURCE_OHMS[band]
        lines += [f"vdrive{band}p drive{band}_p 0 sin({vdd:g} {amplitude:.6g} {hertz:g})",
                  f"vdrive{band}n drive{band}_n 0 sin({vdd:g} {-amplitude:.6g} {hertz:g})",
                  f"rdrive{band}p drive{band}_p feed{band}_p {ohms}", f"rdrive{band}n drive{band}_n feed{band}_n {ohms}",
                  f"cwire{band}p feed{band}_p 0 6f", f"cwire{band}n feed{band}_n 0 6f"]
    # lo wires, 150 um, and the isolated wells' junctions, which the extraction leaves out
    lines += ["cwirelop lo_p 0 15f", "cwirelon lo_n 0 15f", "xwells lo_p lo_n vbs vdd core_wells"]
    # band 1 from the start, then bands 2 and 3, 100 ps edges through 1 kohm
    first, second = HOPS
    edge = 100e-12
    lines += [f"vs1 s1 0 pwl(0 {vdd:g} {first:.4g} {vdd:g} {first + edge:.4g} 0)",
              f"vs2 s2 0 pwl(0 0 {first:.4g} 0 {first + edge:.4g} {vdd:g} {second:.4g} {vdd:g} {second + edge:.4g} 0)",
              f"vs3 s3 0 pwl(0 0 {second:.4g} 0 {second + edge:.4g} {vdd:g})"]
    lines += [f"rs{band} s{band} sel{band} 1k" for band in BANDS]
    lines += [f"rcs{band} cal_sel{band} 0 1k" for band in BANDS] + ["rcb cal_busy 0 1k"]
    lines += [".control", "save v(lo_p) v(lo_n) " + " ".join(f"v(drive{band}_p) v(drive{band}_n)" for band in BANDS),
              f"tran {DRIVEN_STEP * 1e12:g}p {DRIVEN_STOP * 1e9:g}n 0 {DRIVEN_STEP * 1e12:g}p",
              "set wr_singlescale", "set wr_vecnames",
              "let lo = v(lo_p) - v(lo_n)", *(f"let drive{band} = v(drive{band}_p) - v(drive{band}_n)" for band in BANDS),
              "wrdata core.txt lo drive1 drive2 drive3", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# measurements

def tank_swings(data, start=SWING_FROM, stop=OSCILLATOR_STOP):
    """Differential peak to peak of each tank, the mean over the window's whole cycles, as {band: volts}."""
    found = {}
    for band in BANDS:
        cycles = waves.cycles(data["time"], data[f"tank{band}"], start, stop)
        if len(cycles) < 4:
            raise waves.MeasureError(f"tank {band} has {len(cycles)} whole cycles between {start:.4g} and {stop:.4g} s, fewer than 4")
        found[band] = float(numpy.mean([peak_to_peak for _, _, peak_to_peak in cycles]))
    return found


def check_drive(data, swings, tolerance=DRIVE_TOLERANCE):
    """Each drive's differential peak to peak, as the driven run applied it, must be its tank's swing."""
    for band in BANDS:
        applied = waves.settled(data["time"], data[f"drive{band}"], DWELLS[0][1], DWELLS[-1][2])[1]
        if abs(applied / swings[band] - 1) > tolerance:
            raise waves.MeasureError(f"band {band} was driven at {applied:.4f} V pp differential against its tank's "
                                     f"{swings[band]:.4f} V pp")


def swings(data, dwells=DWELLS):
    """Differential peak to peak at lo in each dwell, as {band: volts}, the mean over the window's whole cycles."""
    return {band: waves.settled(data["time"], data["lo"], start, stop)[1] for band, start, stop in dwells}


def spurs(data, dwells=DWELLS):
    """Every unselected carrier as (selected band, spur band, dBc), read at the drive frequencies."""
    return spur.spurs(data, dwells, CARRIERS)


def least_swing(found):
    if not found:
        raise waves.MeasureError("no swing was measured")
    return min(found.values())


def worst_spur(found):
    if not found:
        raise waves.MeasureError("no spur was measured")
    return max(level for _, _, level in found)


def read_tanks(folder):
    return tank_swings(waves.read_wrdata(os.path.join(folder, "tanks.txt"), [f"tank{band}" for band in BANDS]))


def read_driven(folder):
    return waves.read_wrdata(os.path.join(folder, "core.txt"), ["lo", *(f"drive{band}" for band in BANDS)])


def main():
    environment = dict(os.environ)
    folder = environment["SIGNOFF_DIR"]
    model.simulate(oscillator_deck(environment), "oscillators", folder)
    tanks = read_tanks(folder)
    amplitudes = {band: drive_amplitude(tanks[band]) for band in BANDS}
    for band in BANDS:
        print(f"tank{band}_vpp = {tanks[band]:.4f}")
        print(f"drive{band}_v = {amplitudes[band]:.4f}")

    model.simulate(driven_deck(environment, amplitudes), "driven", folder)
    data = read_driven(folder)
    check_drive(data, tanks)
    found = swings(data)
    for band, swing in found.items():
        print(f"swing{band}_mvpp = {1000 * swing:.2f}")
    print(f"swing_mvpp = {1000 * least_swing(found):.2f}")
    levels = spurs(data)
    for selected, band, level in levels:
        print(f"band {band} in dwell {selected}: {level:.2f} dBc")
    print(f"spur_dbc = {worst_spur(levels):.3f}")


if __name__ == "__main__":
    waves.run(main)
