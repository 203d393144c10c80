"""Unselected carriers at the output of the isolation bench, in dBc."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

# band selected in each dwell, and the settled window read in it (s)
DWELLS = [(1, 4e-9, 17e-9), (2, 20e-9, 33e-9), (3, 36e-9, 49e-9)]
BANDS = (1, 2, 3)


def spurs(data, dwells=DWELLS, carriers=None):
    """Every unselected carrier as (dwell band, spur band, dBc).

    Each oscillator is read at its frequency as measured at its own tank in that dwell, because a
    deselected tank runs a little off its selected frequency, or at carriers ({band: Hz}) where the
    record has no tanks.
    """
    found = []
    for selected, start, stop in dwells:
        hertz = carriers or {band: waves.frequency(data["time"], data[f"tank{band}"], start, stop) for band in BANDS}
        carrier = waves.tone(data["time"], data["lo"], hertz[selected], start, stop)
        for band in BANDS:
            if band != selected:
                spur = waves.tone(data["time"], data["lo"], hertz[band], start, stop)
                found.append((selected, band, waves.dbc(spur, carrier)))
    return found


def worst(found):
    if not found:
        raise waves.MeasureError("no spur was measured")
    return max(found, key=lambda item: item[2])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = waves.read_wrdata(os.path.join(folder, "iso.txt"), ["lo", "tank1", "tank2", "tank3"])
    found = spurs(data)
    for selected, band, level in found:
        print(f"band {band} in dwell {selected}: {level:.2f} dBc")
    selected, band, level = worst(found)
    print(f"spur_dbc = {level:.3f}")


if __name__ == "__main__":
    waves.run(main)
