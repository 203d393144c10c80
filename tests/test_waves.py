"""Known-answer tests of the bench measurements."""

import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import spur  # noqa: E402
import top  # noqa: E402
import waves  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def uneven_time(stop, step=2e-12, seed=7):
    """Steps between half and one and a half of step, as ngspice's are."""
    generator = numpy.random.default_rng(seed)
    return numpy.concatenate([[0.0], numpy.cumsum(step * (0.5 + generator.random(int(stop / step))))])


def sine(time, hertz, amplitude, phase=0.3):
    return amplitude * numpy.sin(2 * math.pi * hertz * time + phase)


# frequency and amplitude

def test_frequency_of_a_known_sine():
    time = uneven_time(10e-9)
    assert waves.frequency(time, sine(time, 3.96e9, 0.2), 1e-9, 9e-9) == pytest.approx(3.96e9, rel=1e-4)


def test_frequency_is_not_off_by_two():
    time = uneven_time(10e-9)
    found = waves.frequency(time, sine(time, 4.488e9, 0.2), 1e-9, 9e-9)
    assert abs(found / 4.488e9 - 1) < 0.001


def test_settled_swing_is_peak_to_peak():
    time = uneven_time(10e-9, step=1e-12)
    period, swing = waves.settled(time, sine(time, 3.432e9, 0.2), 1e-9, 9e-9)
    assert swing == pytest.approx(0.4, rel=2e-3)
    assert period == pytest.approx(1 / 3.432e9, rel=1e-4)


def test_falling_wave_has_no_rising_crossing():
    time = numpy.linspace(0, 1e-9, 1001)
    assert len(waves.rising_crossings(time, -time * 1e9, 0, 1e-9)) == 0


def test_too_few_cycles_fail():
    time = uneven_time(2e-9)
    with pytest.raises(waves.MeasureError):
        waves.frequency(time, sine(time, 1e9, 0.2), 0.1e-9, 1.9e-9)


def test_window_outside_the_run_fails():
    time = uneven_time(5e-9)
    with pytest.raises(waves.MeasureError):
        waves.settled(time, sine(time, 4e9, 0.2), 1e-9, 6e-9)


# hop errors

def hop_wave(time, edge, before, after, amplitude, step_amplitude, tau):
    """A wave that jumps from one frequency to another at edge, its amplitude relaxing from a step with tau."""
    phase_after = 2 * math.pi * (before * edge + after * (time - edge))
    envelope = amplitude * (1 - step_amplitude * numpy.exp(-(time - edge) / tau))
    return numpy.where(time < edge, sine(time, before, amplitude, 0.0), envelope * numpy.sin(phase_after))


def test_hop_amplitude_error_follows_the_relaxation():
    time = uneven_time(12e-9, step=1e-12)
    wave = hop_wave(time, 2e-9, 3.432e9, 4.488e9, 0.2, 0.3, 0.5e-9)
    period_error, amplitude_error = waves.hop_errors(time, wave, 2e-9, 2e-9, 8e-9, 12e-9)
    start, period, _ = waves.cycle_after(time, wave, 4e-9, 12e-9)
    # the peak-to-peak of a relaxing cycle sits near its middle's envelope
    expected = 100 * 0.3 * math.exp(-(start + period / 2 - 2e-9) / 0.5e-9)
    assert amplitude_error == pytest.approx(expected, rel=0.15)
    assert period_error < 0.1


def test_hop_errors_grow_as_the_delay_shrinks():
    time = uneven_time(12e-9, step=1e-12)
    wave = hop_wave(time, 2e-9, 4.488e9, 3.432e9, 0.2, 0.3, 0.5e-9)
    _, late = waves.hop_errors(time, wave, 2e-9, 2e-9, 8e-9, 12e-9)
    _, early = waves.hop_errors(time, wave, 2e-9, 1e-9, 8e-9, 12e-9)
    assert early > 2 * late


def test_hop_period_error_catches_a_slow_frequency_settle():
    time = uneven_time(12e-9, step=1e-12)
    # frequency drifting from 3% low to the final value with 1 ns
    drift = 0.03 * numpy.exp(-numpy.clip(time - 2e-9, 0, None) / 1e-9)
    hertz = 3.96e9 * (1 - drift)
    phase = 2 * math.pi * numpy.concatenate([[0.0], numpy.cumsum(hertz[1:] * numpy.diff(time))])
    wave = 0.2 * numpy.sin(phase)
    period_error, _ = waves.hop_errors(time, wave, 2e-9, 1e-9, 8e-9, 12e-9)
    assert 0.5 < period_error < 1.5


# tones and isolation

def isolation_data(levels, stop=49e-9):
    """A bench record with each band selected in turn, and the others leaking at the levels given (dBc)."""
    time = uneven_time(stop, step=4e-12)
    hertz = {1: 3.43e9, 2: 3.97e9, 3: 4.48e9}
    data = {"time": time}
    for band in (1, 2, 3):
        data[f"tank{band}"] = sine(time, hertz[band], 0.5, band)
    lo = numpy.zeros_like(time)
    # the iso bench's selects switch at 17 and 33 ns
    for selected, start, stop_at in [(1, 0, 17e-9), (2, 17e-9, 33e-9), (3, 33e-9, stop)]:
        inside = (time >= start) & (time < stop_at)
        for band in (1, 2, 3):
            amplitude = 0.2 if band == selected else 0.2 * 10 ** (levels[(selected, band)] / 20)
            lo[inside] += sine(time[inside], hertz[band], amplitude, 0.7 * band)
    data["lo"] = lo
    return data


def test_spur_levels_read_true():
    levels = {(1, 2): -30, (1, 3): -41, (2, 1): -27, (2, 3): -45, (3, 1): -50, (3, 2): -36}
    found = {(selected, band): level for selected, band, level in spur.spurs(isolation_data(levels))}
    for key, level in levels.items():
        assert found[key] == pytest.approx(level, abs=0.3)


def test_worst_spur_in_either_order():
    first = {(1, 2): -30, (1, 3): -41, (2, 1): -27, (2, 3): -45, (3, 1): -50, (3, 2): -36}
    second = {key: first[(key[1], key[0])] for key in first}
    assert spur.worst(spur.spurs(isolation_data(first)))[2] == pytest.approx(-27, abs=0.3)
    assert spur.worst(spur.spurs(isolation_data(second)))[2] == pytest.approx(-27, abs=0.3)


def test_tone_is_not_off_by_a_sign_or_factor():
    time = uneven_time(20e-9)
    wave = sine(time, 4e9, 0.25) + sine(time, 3.4e9, 0.0025)
    assert waves.tone(time, wave, 4e9, 2e-9, 18e-9) == pytest.approx(0.25, rel=0.01)
    assert waves.dbc(waves.tone(time, wave, 3.4e9, 2e-9, 18e-9), 0.25) == pytest.approx(-40, abs=0.3)


def test_empty_worst_fails():
    with pytest.raises(waves.MeasureError):
        spur.worst([])


# files

def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(tmp_path / "absent.txt", ["lo"])


@pytest.mark.parametrize("name", ["garbled_row.txt", "cut_short.txt", "no_column.txt", "no_header.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(os.path.join(CASES, name), ["lo", "tank1"])


def test_good_file_reads():
    data = waves.read_wrdata(os.path.join(CASES, "good.txt"), ["lo", "tank1"])
    assert list(data["lo"]) == [0.0, 0.1, -0.1]


# hop sequence

def test_hop_sequence_has_six_hops_covering_every_pair():
    edges = top.hop_edges()
    bands = [band for _, band in edges]
    pairs = {(before, after) for before, after in zip((1, *bands), bands)}
    assert len(edges) == 6
    assert pairs == {(1, 2), (2, 3), (3, 1), (1, 3), (3, 2), (2, 1)}


def test_select_waves_are_one_hot():
    dwells = top.dwell_windows()
    text = top.select_waves(dwells, 1.8)
    for band in (1, 2, 3):
        values = [float(word) for word in text[band].split()[1::2]]
        assert set(values) <= {0.0, 1.8}
    assert text[1].split()[1] == "1.8" and text[2].split()[1] == "0"


def bank_error(code, low=3.75e9, high=3.14e9, carrier=3.432e9):
    """Carrier error in % of a bank whose 1/f^2 is linear in code between f(0) and f(31)."""
    hertz = (low ** -2 + (high ** -2 - low ** -2) * code / 31) ** -0.5
    return 100 * (hertz - carrier) / carrier


def search(**bank):
    tried = {}
    code = top.RESET_CODE
    while code is not None and len(tried) < 10:
        tried[code] = bank_error(code, **bank)
        code = top.next_code(tried)
    return tried


@pytest.mark.parametrize("carrier", [3.74e9, 3.6e9, 3.432e9, 3.3e9, 3.15e9])
def test_search_ends_on_the_nearest_code(carrier):
    tried = search(carrier=carrier)
    nearest = min(range(32), key=lambda code: abs(bank_error(code, carrier=carrier)))
    assert min(tried, key=lambda code: abs(tried[code])) == nearest
    assert len(tried) <= top.TRIM_RUNS


def test_search_stops_at_either_end_of_the_bank():
    assert min(search(carrier=3.9e9)) == 0
    assert max(search(carrier=3.0e9)) == 31


def test_search_moves_toward_the_carrier_in_both_directions():
    assert top.next_code({13: +2.0}) > 13
    assert top.next_code({13: -2.0}) < 13
    assert top.next_code({13: +0.2, 14: -0.5}) is None


def test_a_silent_prescaler_is_a_full_error():
    time = numpy.linspace(0, 100e-9, 10001)
    data = {"time": time, "div_out": numpy.zeros_like(time)}
    error, _ = top.divided_error(data, 1.8, 10e-9, 100e-9)
    assert error == 100.0


def test_a_divider_by_sixteen_is_caught():
    time = numpy.linspace(0, 200e-9, 200001)
    square = 1.8 * (numpy.sin(2 * math.pi * 3.432e9 / 16 * time) > 0)
    error, _ = top.divided_error({"time": time, "div_out": square}, 1.8, 10e-9, 200e-9)
    assert error > 90
    square = 1.8 * (numpy.sin(2 * math.pi * 3.432e9 / 32 * time) > 0)
    error, _ = top.divided_error({"time": time, "div_out": square}, 1.8, 10e-9, 200e-9)
    assert error < 0.1


def hop_run(offsets, swings, vdd=1.8):
    """A hop-run record in which each band sits at its own carrier offset (%) and peak-to-peak swing (V)."""
    stop = top.dwell_windows()[-1][2]
    time = uneven_time(stop, step=2e-12)
    lo = numpy.zeros_like(time)
    data = {"time": time, "supply": numpy.full_like(time, 0.02), "div_out": numpy.zeros_like(time)}
    for band in (1, 2, 3):
        data[f"sel{band}"] = numpy.zeros_like(time)
    for band, start, end in top.dwell_windows():
        inside = (time >= start) & (time < end)
        hertz = top.CARRIERS[band] * (1 + offsets[band] / 100)
        lo[inside] = sine(time[inside], hertz, swings[band] / 2)
        # select at the pin, a 100 ps ramp from the dwell's start
        data[f"sel{band}"] += vdd * numpy.clip((time - start) / 100e-12, 0, 1) * (time < end)
    data["lo"] = lo
    return data


def test_hop_run_figures_pick_the_worst_band_in_either_order():
    offsets, swings = {1: 0.3, 2: -0.5, 3: 0.1}, {1: 0.40, 2: 0.34, 3: 0.37}
    for order in ((1, 2, 3), (3, 1, 2)):
        shuffled_offsets = {band: offsets[source] for band, source in zip((1, 2, 3), order)}
        shuffled_swings = {band: swings[source] for band, source in zip((1, 2, 3), order)}
        figures = top.analyse_hops(hop_run(shuffled_offsets, shuffled_swings), 1.8)
        assert figures["carrier_error_pct"] == pytest.approx(0.5, abs=0.01)
        assert figures["swing_mvpp"] == pytest.approx(340, rel=0.005)
        assert figures["power_mw"] == pytest.approx(36, rel=1e-3)
        assert figures["hop_period_pct"] < 0.05 and figures["hop_amplitude_pct"] < 0.5
