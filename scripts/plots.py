"""Draws doc/hop.png and doc/spectrum.png from the waveforms of the top and iso benches at tt.

Run `make plots`, which first runs both benches at tt, with the core from its extraction.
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
    axes[0].set_title("Hop from band 3 to band 1, tt, extracted core", fontsize=10)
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
    axes.set_title(f"Output spectrum, band {selected} selected at code 13, tt, extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc/spectrum.png"), dpi=80)


if __name__ == "__main__":
    hop(sys.argv[1])
    spectrum(sys.argv[2])
