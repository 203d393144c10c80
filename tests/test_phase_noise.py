import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import phase_noise  # noqa: E402
import waves  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
NAMES = ["onoise_spectrum", "onoise_r.xcoil1.rhalf_p", "onoise_r.xcoil1.rhalf_n"]


def record():
    return waves.read_wrdata(os.path.join(CASES, "noise_record.txt"), NAMES, scale="frequency")


BOLTZMANN = 1.380649e-23


def tank_noise_dbc(factor, kelvin, hertz, vpp, inductance, centre, offset):
    """Phase noise from the tank's own noise at the offset.

    The coil's loss Rs = w0 L / 10 (w0 at its centre) is a noise voltage 4 k T Rs in series with the coil,
    and the whole tank's noise is F times that. Near resonance the LC divider takes it to the tank as
    w / (2 dw). Half of that noise is phase, against the carrier's mean square (Vpp / 2)^2 / 2.
    """
    series_loss = 2 * math.pi * centre * inductance / 10
    noise = factor * 4 * BOLTZMANN * kelvin * series_loss * (hertz / (2 * offset)) ** 2
    return 10 * math.log10(noise / 2 / ((vpp / 2) ** 2 / 2))


def test_leeson_known_answer():
    # F = 3, 300 K, 1.1 V pp differential on 2.64 nH at 3.432 GHz, 1 MHz offset, Q = 10:
    # Rp = Q w0 L = 569.3 ohm, and the noise current 4 k T F / Rp = 8.73e-23 A^2/Hz into the tank's
    # impedance at the offset, Rp w0 / (2 Q dw) = 9.77e4 ohm, gives 8.33e-13 V^2/Hz. Half of it is
    # phase, over the carrier's mean square of 0.151 V^2: -115.60 dBc/Hz.
    assert phase_noise.leeson_dbc(3, 300, 3.432e9, 1.1, 2.64e-9, 3.432e9) == pytest.approx(-115.60, abs=0.02)
    assert tank_noise_dbc(3, 300, 3.432e9, 1.1, 2.64e-9, 3.432e9, 1e6) == pytest.approx(-115.60, abs=0.02)


def test_leeson_off_its_centre():
    # band 3's coil running 4% below its centre, and band 2's at its own
    for case in ((5.5, 250, 4.31e9, 2.07, 1.56e-9, 4.488e9), (7.0, 358, 3.96e9, 2.3, 1.996e-9, 3.96e9)):
        assert phase_noise.leeson_dbc(*case) == pytest.approx(tank_noise_dbc(*case, 1e6), abs=0.01)


def test_leeson_scales():
    base = phase_noise.leeson_dbc(3, 300, 3.432e9, 1.1, 2.64e-9, 3.432e9)
    assert phase_noise.leeson_dbc(3, 300, 3.432e9, 2.2, 2.64e-9, 3.432e9) == pytest.approx(base - 6.02, abs=0.01)
    assert phase_noise.leeson_dbc(6, 300, 3.432e9, 1.1, 2.64e-9, 3.432e9) == pytest.approx(base + 3.01, abs=0.01)
    assert phase_noise.leeson_dbc(3, 300, 3.432e9, 1.1, 2.64e-9, 3.432e9, offset=2e6) == pytest.approx(base - 6.02, abs=0.01)


def test_leeson_refuses_nonsense():
    with pytest.raises(waves.MeasureError):
        phase_noise.leeson_dbc(0.5, 300, 3.432e9, 1.1, 2.64e-9, 3.432e9)
    with pytest.raises(waves.MeasureError):
        phase_noise.leeson_dbc(3, 300, 3.432e9, 0, 2.64e-9, 3.432e9)


def test_noise_factor_from_record():
    # all the noise is 8e-18 V^2/Hz against 2e-18 from the coil at 3 GHz, and 16 against 2 at 4 GHz
    found = record()
    assert phase_noise.noise_factor(found, 1, 3.0e9) == pytest.approx(4.0, rel=1e-6)
    assert phase_noise.noise_factor(found, 1, 4.0e9) == pytest.approx(8.0, rel=1e-6)
    assert phase_noise.noise_factor(found, 1, 3.5e9) == pytest.approx(6.0, rel=1e-6)


def test_noise_factor_outside_record_fails():
    with pytest.raises(waves.MeasureError):
        phase_noise.noise_factor(record(), 1, 4.5e9)


def test_noise_record_needs_frequency_scale():
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(os.path.join(CASES, "noise_record.txt"), NAMES)


def test_missing_records_fail(tmp_path):
    with pytest.raises(waves.MeasureError):
        phase_noise.main(str(tmp_path))
