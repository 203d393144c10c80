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


def test_leeson_known_answer():
    # band 1 at its centre: Rs = 5.693 ohm, Rp = 569.3 ohm, Ps = 0.55^2 / (2 Rp) = 0.2657 mW, Q = 10
    assert phase_noise.leeson_dbc(3, 300, 3.432e9, 1.1, 2.64e-9, 3.432e9) == pytest.approx(-121.62, abs=0.02)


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
