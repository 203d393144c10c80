"""Swing and unselected carriers at lo of the core bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spur  # noqa: E402
import waves  # noqa: E402

# The feeds are ideal sines, so each unselected carrier is read at its drive frequency.
CARRIERS = {1: 3432e6, 2: 3960e6, 3: 4488e6}

# band selected in each dwell, and the settled window read in it (s); the deck's selects switch at 15 and 30 ns
DWELLS = [(1, 3e-9, 15e-9), (2, 18e-9, 30e-9), (3, 33e-9, 45e-9)]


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


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = waves.read_wrdata(os.path.join(folder, "core.txt"), ["lo"])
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
