"""Known-answer tests of the core bench's swing and isolation figures."""

import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import core  # noqa: E402
import waves  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def uneven_time(stop, step=2e-12, seed=11):
    generator = numpy.random.default_rng(seed)
    return numpy.concatenate([[0.0], numpy.cumsum(step * (0.5 + generator.random(int(stop / step))))])


def core_run(swings, levels, stop=45.5e-9, drives=None):
    """A core-bench record: each band selected in its dwell at the given differential peak to peak (V),
    with the others leaking at the given levels (dBc), and each drive at the given amplitude a side (V)."""
    time = uneven_time(stop)
    lo = numpy.zeros_like(time)
    drives = drives or {1: 0.7, 2: 0.6, 3: 0.5}
    bounds = [(1, 0.0, 15e-9), (2, 15e-9, 30e-9), (3, 30e-9, stop)]
    for selected, start, end in bounds:
        inside = (time >= start) & (time < end)
        for band, hertz in core.CARRIERS.items():
            amplitude = swings[selected] / 2
            if band != selected:
                amplitude *= 10 ** (levels[(selected, band)] / 20)
            lo[inside] += amplitude * numpy.sin(2 * math.pi * hertz * time[inside] + 0.4 * band)
    found = {"time": time, "lo": lo}
    for band, hertz in core.CARRIERS.items():
        positive = 1.8 + drives[band] * numpy.sin(2 * math.pi * hertz * time)
        negative = 1.8 - drives[band] * numpy.sin(2 * math.pi * hertz * time)
        found[f"drive{band}"] = positive - negative
    return found


LEVELS = {(1, 2): -31, (1, 3): -44, (2, 1): -38, (2, 3): -29, (3, 1): -47, (3, 2): -35}


def test_swing_of_each_band_is_peak_to_peak():
    found = core.swings(core_run({1: 0.52, 2: 0.46, 3: 0.41}, {key: -80 for key in LEVELS}))
    assert found[1] == pytest.approx(0.52, rel=0.01)
    assert found[2] == pytest.approx(0.46, rel=0.01)
    assert found[3] == pytest.approx(0.41, rel=0.01)


def test_least_swing_in_either_order():
    quiet = {key: -80 for key in LEVELS}
    assert core.least_swing(core.swings(core_run({1: 0.41, 2: 0.46, 3: 0.52}, quiet))) == pytest.approx(0.41, rel=0.01)
    assert core.least_swing(core.swings(core_run({1: 0.52, 2: 0.46, 3: 0.41}, quiet))) == pytest.approx(0.41, rel=0.01)


def test_spur_levels_read_true():
    found = {(selected, band): level for selected, band, level in core.spurs(core_run({1: 0.5, 2: 0.5, 3: 0.5}, LEVELS))}
    for key, level in LEVELS.items():
        assert found[key] == pytest.approx(level, abs=0.3)


def test_worst_spur_in_either_order():
    swapped = {key: LEVELS[(key[1], key[0])] for key in LEVELS}
    for levels in (LEVELS, swapped):
        assert core.worst_spur(core.spurs(core_run({1: 0.5, 2: 0.5, 3: 0.5}, levels))) == pytest.approx(-29, abs=0.3)


def test_short_run_fails():
    data = core_run({1: 0.5, 2: 0.5, 3: 0.5}, LEVELS, stop=40e-9)
    with pytest.raises(waves.MeasureError):
        core.swings(data)


def test_empty_figures_fail():
    with pytest.raises(waves.MeasureError):
        core.least_swing({})
    with pytest.raises(waves.MeasureError):
        core.worst_spur([])


def test_missing_records_fail(tmp_path):
    with pytest.raises(waves.MeasureError):
        core.read_tanks(str(tmp_path))
    with pytest.raises(waves.MeasureError):
        core.read_driven(str(tmp_path))


def test_garbled_records_fail(tmp_path):
    with open(os.path.join(CASES, "garbled_row.txt")) as source:
        text = source.read()
    (tmp_path / "core.txt").write_text(text)
    (tmp_path / "tanks.txt").write_text(text)
    with pytest.raises(waves.MeasureError):
        core.read_tanks(str(tmp_path))
    with pytest.raises(waves.MeasureError):
        core.read_driven(str(tmp_path))


# the drive from the oscillators' swing

def tank_record(peaks, stop=14.5e-9):
    """An oscillator-run record with each tank at its carrier and the given differential peak to peak (V)."""
    time = uneven_time(stop, seed=5)
    found = {"time": time}
    for band, hertz in core.CARRIERS.items():
        found[f"tank{band}"] = peaks[band] / 2 * numpy.sin(2 * math.pi * hertz * time + 0.7 * band)
    return found


def test_tank_swings_are_differential_peak_to_peak():
    found = core.tank_swings(tank_record({1: 2.9, 2: 2.6, 3: 2.35}))
    assert found == {1: pytest.approx(2.9, rel=2e-3), 2: pytest.approx(2.6, rel=2e-3), 3: pytest.approx(2.35, rel=2e-3)}


def test_drive_is_a_quarter_of_the_differential_swing_a_side():
    # 2.4 V pp differential is 1.2 V pp a side, an amplitude of 0.6 V a side
    assert core.drive_amplitude(2.4) == pytest.approx(0.6)
    with pytest.raises(waves.MeasureError):
        core.drive_amplitude(0.0)


def test_applied_drive_must_give_back_the_tank_swing():
    tanks = {1: 2.8, 2: 2.4, 3: 2.0}
    right = {band: core.drive_amplitude(swing) for band, swing in tanks.items()}
    core.check_drive(core_run({1: 0.5, 2: 0.5, 3: 0.5}, LEVELS, drives=right), tanks)
    for wrong in ({band: 2 * amplitude for band, amplitude in right.items()},
                  {band: amplitude / 2 for band, amplitude in right.items()},
                  {**right, 3: 1.01 * right[3]}):
        with pytest.raises(waves.MeasureError):
            core.check_drive(core_run({1: 0.5, 2: 0.5, 3: 0.5}, LEVELS, drives=wrong), tanks)


def test_short_oscillator_run_fails():
    with pytest.raises(waves.MeasureError):
        core.tank_swings(tank_record({1: 2.9, 2: 2.6, 3: 2.35}, stop=13e-9))


def test_coils_come_from_the_generator():
    coils = core.model.coils()
    assert [coils[band][0].split()[0] for band in core.BANDS] == ["xcoil1", "xcoil2", "xcoil3"]
    with pytest.raises(waves.MeasureError):
        core.model.coils(os.path.join(CASES, "model_two_coils.spice"))
