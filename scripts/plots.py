"""Draws the datasheet's curves from the benches' run folders: doc/hop.png and doc/spectrum.png from the top
and iso benches at tt, doc/frequency_code.png from the model bench at tt and the extreme corners, and
doc/calibration.png from the model bench at tt.

Run `make plots`, which first runs those benches, with the core from its extraction.
"""

import os
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spur  # noqa: E402
import top  # noqa: E402
import waves  # noqa: E402


def hop(folder):
    data = waves.read_wrdata(os.path.join(folder, "hops.txt"), ["lo", "sel1", "sel3"])
    # the hop from band 3 to band 1, the slowest to settle
    moment, band = top.hop_edges()[2]
    start, stop = moment - 2e-9, moment + 5e-9
    inside = (data["time"] >= start) & (data["time"] <= stop)
    time = 1e9 * (data["time"][inside] - moment)
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    axes[0].plot(time, 1000 * data["lo"][inside], linewidth=0.7)
    axes[0].set_ylabel("lo_p - lo_n (mV)")
    for delay in (1, 2):
        axes[0].axvline(delay, color="grey", linestyle=":", linewidth=0.8)
    axes[1].plot(time, data["sel3"][inside], label="sel3")
    axes[1].plot(time, data[f"sel{band}"][inside], label=f"sel{band}")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time from the select edge (ns)")
    axes[1].legend(loc="right", fontsize=8)
    axes[0].set_title("Hop from band 3 to band 1, tt, extracted oscillators and core", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc/hop.png"), dpi=80)


def spectrum(folder):
    data = waves.read_wrdata(os.path.join(folder, "iso.txt"), ["lo", "tank1", "tank2", "tank3"])
    selected, start, stop = spur.DWELLS[0]
    hertz = numpy.linspace(2.5e9, 5.5e9, 601)
    level = [waves.tone(data["time"], data["lo"], one, start, stop) for one in hertz]
    figure, axes = plt.subplots(figsize=(7, 3.2))
    axes.plot(hertz / 1e9, 20 * numpy.log10(level), linewidth=0.8)
    for band in (1, 2, 3):
        axes.axvline(waves.frequency(data["time"], data[f"tank{band}"], start, stop) / 1e9, color="grey", linestyle=":",
                     linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("lo amplitude (dBV)")
    axes.set_title(f"Output spectrum, band {selected} selected at code 13, tt, extracted oscillators and core", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc/spectrum.png"), dpi=80)


def transistor_frequencies(folder):
    """{band: [MHz by code]} from the model bench's log."""
    found = {}
    with open(os.path.join(folder, "command.log")) as stream:
        for line in stream:
            head, _, values = line.partition(" transistors, MHz by code: ")
            if values:
                found[int(head.split()[1])] = [float(value) for value in values.split()]
    if sorted(found) != [1, 2, 3] or any(len(values) != 32 for values in found.values()):
        raise waves.MeasureError(f"{folder}: no transistor frequencies for every code of the three bands")
    return found


def model_report(folder):
    """{band: [MHz by code]} of the fitted model, and the calibration trace as rows (us, code1, code2, code3, band)."""
    frequencies = {band: [None] * 32 for band in (1, 2, 3)}
    trace = []
    with open(os.path.join(folder, "vvp.log")) as stream:
        for line in stream:
            fields = line.split()
            if fields[:1] == ["frequency"]:
                frequencies[int(fields[1])][int(fields[2])] = float(fields[3]) / 1e6
            elif fields[:1] == ["trace"]:
                trace.append([float(fields[1])] + [int(field) for field in fields[2:]])
    if any(value is None for values in frequencies.values() for value in values) or not trace:
        raise waves.MeasureError(f"{folder}: the model bench's report is incomplete")
    return frequencies, trace


def frequency_code(folders):
    figure, axes = plt.subplots(figsize=(7, 4))
    codes = numpy.arange(32)
    for (corner, folder), color in zip(folders, ("C0", "C1", "C2")):
        transistors = transistor_frequencies(folder)
        model, _ = model_report(folder)
        for band in (1, 2, 3):
            axes.plot(codes, transistors[band], "o", markersize=2.5, color=color,
                      label=f"{corner}, transistors" if band == 1 else None)
            axes.plot(codes, model[band], "-", linewidth=0.8, color=color, label=f"{corner}, model" if band == 1 else None)
    for carrier in (3432, 3960, 4488):
        axes.axhline(carrier, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("bank code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Oscillator frequency against code, selected, extracted oscillators and core", fontsize=10)
    axes.legend(fontsize=7, ncol=3, loc="upper right")
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc/frequency_code.png"), dpi=80)


def calibration(folder):
    _, trace = model_report(folder)
    # hold the end codes to cal_done
    with open(os.path.join(folder, "vvp.log")) as stream:
        done = [float(line.split()[2]) for line in stream if line.startswith("cal_time_us = ")]
    if len(done) != 1:
        raise waves.MeasureError(f"{folder}: no calibration time in the model bench's report")
    trace.append([done[0]] + trace[-1][1:])
    figure, axes = plt.subplots(figsize=(7, 3))
    for band in (1, 2, 3):
        codes = [row[band] for row in trace]
        axes.step([row[0] for row in trace], codes, where="post", label=f"code{band}")
    axes.set_xlabel("time from reset release (us)")
    axes.set_ylabel("bank code")
    axes.set_title("Calibration from reset, model at tt", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc/calibration.png"), dpi=80)


if __name__ == "__main__":
    hop(sys.argv[1])
    spectrum(sys.argv[2])
    model_folders = [(os.path.basename(os.path.normpath(folder)), folder) for folder in sys.argv[3:]]
    frequency_code(model_folders)
    calibration(model_folders[0][1])
