"""Known-answer tests of the stress bench's flattening and worst voltages."""

import math
import os
import shutil
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import stress  # noqa: E402
import waves  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
HEADER = os.path.join(CASES, "stress_header.spice")


def case_devices():
    return stress.generator_devices(os.path.join(CASES, "stress_top.sp"), skip=[HEADER])


def case_data():
    found = waves.read_wrdata(os.path.join(CASES, "stress_nets.txt"), ["v(xgen.mid)", "v(in)", "v(lo_p)", "v(vdd)"])
    return {"time": found["time"], "xgen.mid": found["v(xgen.mid)"], "in": found["v(in)"], "lo_p": found["v(lo_p)"],
            "vdd": found["v(vdd)"]}


# flattening

def test_flattening_names_every_generator_mosfet_and_its_nets():
    found = {device.name: device.nets for device in case_devices()}
    assert found == {
        "xgen.xbuf.xn": ("xgen.mid", "in", "0", "0"),
        "xgen.xbuf.xp": ("xgen.mid", "in", "vdd", "vdd"),
        "xgen.xbuf2.xn": ("lo_p", "xgen.mid", "0", "0"),
        "xgen.xbuf2.xp": ("lo_p", "xgen.mid", "vdd", "vdd"),
        "xgen.m1": ("lo_p", "xgen.mid", "0", "0"),
    }


def test_flattening_fails_on_what_it_cannot_read():
    for name in ("stress_unknown_cell.sp", "stress_port_count.sp", "stress_no_ends.sp"):
        with pytest.raises(waves.MeasureError):
            stress.generator_devices(os.path.join(CASES, name))


def test_flattening_reads_no_skipped_file_and_fails_on_a_missing_one(tmp_path):
    # read whole, the header's .lib line fails
    with pytest.raises(waves.MeasureError):
        stress.generator_devices(os.path.join(CASES, "stress_top.sp"))
    shutil.copy(os.path.join(CASES, "stress_top.sp"), tmp_path / "top.sp")
    with pytest.raises(waves.MeasureError):
        stress.generator_devices(str(tmp_path / "top.sp"), skip=[HEADER])


def test_carrier_nets_by_their_own_names():
    carrier = ["xgen.tank1_p", "xgen.feed3_n", "xgen.xvco2.bank4_n", "xgen.xcore.xsw3_sw_n", "xgen.xcore.xsw1.sw_p",
               "xgen.xcore.sw2_p", "lo_n"]
    other = ["xgen.vtail1", "xgen.xpre.lim_p", "xgen.xcore.xsw1_gate1_p", "xgen.xcore.comb_p", "xgen.xvco1.on0",
             "xgen.xpre.xtspc1.b", "xgen.nb_vco", "vdd", "0"]
    assert all(stress.is_carrier_net(net) for net in carrier)
    assert not any(stress.is_carrier_net(net) for net in other)


# worst voltages

def test_peak_of_each_device_with_its_terminals_and_time():
    # mid = 0.8 - 1.05 s, in = 0.85 + 0.85 s, lo_p = 0.9 + 0.5 s and vdd = 1.75 V, s = sin(2 pi 1 GHz t)
    peaks = stress.peak_voltages(case_devices(), case_data())
    expected = {
        "xgen.xbuf.xn": (1.95, "drain to gate", 0.25e-9),
        "xgen.xbuf.xp": (2.00, "drain to source", 0.25e-9),
        "xgen.xbuf2.xn": (1.85, "gate to source", 0.75e-9),
        "xgen.xbuf2.xp": (2.00, "gate to source", 0.25e-9),
        "xgen.m1": (1.85, "gate to source", 0.75e-9),
    }
    for name, (volts, pair, moment) in expected.items():
        assert peaks[name][0] == pytest.approx(volts, abs=1e-6)
        assert peaks[name][1] == pair
        assert peaks[name][2] == pytest.approx(moment, abs=1e-15)


def test_worst_device_in_either_order():
    devices = {device.name: device for device in case_devices()}
    peaks = stress.peak_voltages(list(devices.values()), case_data())
    for names in (["xgen.xbuf.xn", "xgen.xbuf2.xn"], ["xgen.xbuf2.xn", "xgen.xbuf.xn"]):
        volts, device = stress.worst([devices[name] for name in names], peaks)
        assert (device.name, volts) == ("xgen.xbuf.xn", pytest.approx(1.95, abs=1e-6))
    for names in (["xgen.xbuf.xp", "xgen.xbuf.xn"], ["xgen.xbuf.xn", "xgen.xbuf.xp"]):
        volts, device = stress.worst([devices[name] for name in names], peaks)
        assert (device.name, volts) == ("xgen.xbuf.xp", pytest.approx(2.00, abs=1e-6))


def test_over_rating_takes_the_higher_of_rating_and_supply():
    devices = case_devices()
    peaks = stress.peak_voltages(devices, case_data())
    for supply, over in ((1.8, 0.05), (1.98, 0.02), (1.62, 0.05)):
        found, _ = stress.figures(devices, peaks, supply)
        assert found["over_rating_v"][0] == pytest.approx(over, abs=1e-6)


def test_missing_waveform_or_device_fails():
    data = case_data()
    del data["lo_p"]
    with pytest.raises(waves.MeasureError):
        stress.peak_voltages(case_devices(), data)
    with pytest.raises(waves.MeasureError):
        stress.worst([], {})


def test_garbled_net_record_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "garbled_row.txt"), tmp_path / "nets0.txt")
    with pytest.raises(waves.MeasureError):
        stress.read_nets(str(tmp_path), ["in"])
    with pytest.raises(waves.MeasureError):
        stress.read_nets(str(tmp_path / "none"), ["in"])


# the run's own checks

def run_record(growth_per_ns=0.0, divided_edges=(5e-9, 9e-9)):
    """Tanks of 2 V pp differential at their carriers, growing as asked from the start of the read, and a
    div_out that rises and falls at the given times."""
    time = numpy.arange(0, stress.STOP, 2e-12)
    envelope = 1.0 + growth_per_ns * 1e9 * numpy.clip(time - stress.READ_FROM, 0, None)
    record = {"time": time}
    for band, hertz in {1: 3.43e9, 2: 3.96e9, 3: 4.49e9}.items():
        record[f"tank{band}"] = envelope * numpy.sin(2 * math.pi * hertz * time)
    level = numpy.zeros_like(time)
    for index, edge in enumerate(divided_edges):
        level = numpy.where(time >= edge, 1.8 * (1 - index % 2), level)
    record["divided"] = level
    return record


def test_settled_and_running_record_passes():
    assert stress.check_run(run_record(), 1.8) == 2


def test_growing_tank_fails():
    # 4% a ns puts the second half of the read about 6% above the first
    with pytest.raises(waves.MeasureError):
        stress.check_run(run_record(growth_per_ns=0.04), 1.8)


def test_prescaler_that_never_falls_or_never_runs_fails():
    with pytest.raises(waves.MeasureError):
        stress.check_run(run_record(divided_edges=(5e-9,)), 1.8)
    with pytest.raises(waves.MeasureError):
        stress.check_run(run_record(divided_edges=()), 1.8)


def test_figures_pick_each_group_in_either_order():
    # a device on a tank at 1.90 V, one elsewhere at 2.05 V and one at 1.70 V
    time = numpy.linspace(0, 1e-9, 11)
    data = {"time": time, "xgen.tank1_p": numpy.full_like(time, 1.90), "xgen.xpre.b": numpy.full_like(time, 2.05),
            "xgen.xpre.a": numpy.full_like(time, 1.70)}
    devices = [stress.Device("xgen.xvco1.xpair_p", ["xgen.tank1_p", "0", "0", "0"]),
               stress.Device("xgen.xpre.xn2", ["xgen.xpre.b", "0", "0", "0"]),
               stress.Device("xgen.xpre.xn1", ["xgen.xpre.a", "0", "0", "0"])]
    peaks = stress.peak_voltages(devices, data)
    for order in (devices, devices[::-1]):
        for supply, over in ((1.98, 0.07), (1.62, 0.10)):
            found, carrier = stress.figures(order, peaks, supply)
            assert carrier == 1
            assert found["worst_v"][0] == pytest.approx(1.90)
            assert found["all_worst_v"][0] == pytest.approx(2.05)
            assert found["over_rating_v"][0] == pytest.approx(over)
            assert found["over_rating_v"][1].name == "xgen.xpre.xn2"
