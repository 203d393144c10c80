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


def core_run(swings, levels, stop=45.5e-9):
    """A core-bench record: each band selected in its dwell at the given differential peak to peak (V),
    with the others leaking at the given levels (dBc)."""
    time = uneven_time(stop)
    lo = numpy.zeros_like(time)
    bounds = [(1, 0.0, 15e-9), (2, 15e-9, 30e-9), (3, 30e-9, stop)]
    for selected, start, end in bounds:
        inside = (time >= start) & (time < end)
        for band, hertz in core.CARRIERS.items():
            amplitude = swings[selected] / 2
            if band != selected:
                amplitude *= 10 ** (levels[(selected, band)] / 20)
            lo[inside] += amplitude * numpy.sin(2 * math.pi * hertz * time[inside] + 0.4 * band)
    return {"time": time, "lo": lo}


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


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError):
        core.main()


def test_garbled_record_fails(tmp_path, monkeypatch):
    with open(os.path.join(CASES, "garbled_row.txt")) as source:
        (tmp_path / "core.txt").write_text(source.read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError):
        core.main()
