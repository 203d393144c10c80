"""Phase noise estimate of each oscillator at 1 MHz offset, from the noise bench's records.

Leeson's expression as Lee and Hajimiri give it ("Oscillator phase noise: a tutorial", Leeson's model),
with the tank's noise factor F read from .noise at the balanced operating point as the ratio of all the
noise at the tank to the noise of the coil's own loss:

    L(df) = 10 log10(2 F k T / Ps (f / (2 Q df))^2),  Ps = (Vpp / 2)^2 / (2 Rp),  Rp = (w L)^2 / Rs

Rs is the coil's series loss, which gives Q = 10 at its band centre. The loaded Q is taken as the coil's
own at the running frequency, and the tail's noise, which the switching pair turns into phase noise, is
left out. Both make the estimate read low. The pair's noise at its balanced point is more than it gives
while it switches, which makes it read high, so the estimate is no bound either way.
"""

import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

BOLTZMANN = 1.380649e-23
COIL_Q = 10
OFFSET = 1e6
# coil inductance (H) and the band centre where its Q is 10 (Hz)
COILS = {1: (2.64e-9, 3.432e9), 2: (1.996e-9, 3.96e9), 3: (1.56e-9, 4.488e9)}
# settled window of the transient (s)
WINDOW = (4e-9, 7e-9)


def leeson_dbc(factor, kelvin, hertz, vpp, inductance, centre, offset=OFFSET):
    """Single-sideband phase noise in dBc/Hz at offset from a tank running at hertz with vpp differential."""
    if factor < 1 or vpp <= 0 or kelvin <= 0:
        raise waves.MeasureError(f"no phase noise from F = {factor:.3g}, {vpp:.3g} V pp at {kelvin:.1f} K")
    series = 2 * math.pi * centre * inductance / COIL_Q
    reactance = 2 * math.pi * hertz * inductance
    parallel = reactance ** 2 / series
    power = (vpp / 2) ** 2 / (2 * parallel)
    quality = reactance / series
    return 10 * math.log10(2 * factor * BOLTZMANN * kelvin / power * (hertz / (2 * quality * offset)) ** 2)


def noise_factor(record, band, hertz):
    """F at hertz: all the tank's noise over the coil's, interpolated over the record's frequencies."""
    frequency = record["frequency"]
    if not frequency[0] <= hertz <= frequency[-1]:
        raise waves.MeasureError(f"band {band} runs at {hertz / 1e6:.1f} MHz, outside its noise record")
    coil = record[f"onoise_r.xcoil{band}.rhalf_p"] ** 2 + record[f"onoise_r.xcoil{band}.rhalf_n"] ** 2
    if numpy.any(coil <= 0):
        raise waves.MeasureError(f"band {band}: the coil gives no noise")
    return float(numpy.interp(hertz, frequency, record["onoise_spectrum"] ** 2 / coil))


def main(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR", ".")
    tanks = waves.read_wrdata(os.path.join(folder, "tanks.txt"), ["tank1", "tank2", "tank3", "kelvin"])
    kelvin = float(tanks["kelvin"][0])
    for band, (inductance, centre) in COILS.items():
        tank = tanks[f"tank{band}"]
        hertz = waves.frequency(tanks["time"], tank, *WINDOW)
        inside = (tanks["time"] >= WINDOW[0]) & (tanks["time"] <= WINDOW[1])
        vpp = float(tank[inside].max() - tank[inside].min())
        names = ["onoise_spectrum", f"onoise_r.xcoil{band}.rhalf_p", f"onoise_r.xcoil{band}.rhalf_n"]
        record = waves.read_wrdata(os.path.join(folder, f"noise{band}.txt"), names, scale="frequency")
        factor = noise_factor(record, band, hertz)
        print(f"noise_factor{band} = {factor:.3f}")
        print(f"phase_noise{band}_dbc_hz = {leeson_dbc(factor, kelvin, hertz, vpp, inductance, centre):.2f}")


if __name__ == "__main__":
    waves.run(main)
