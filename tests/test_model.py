"""Known-answer tests of the model bench's measurements, its fit and the model's parameter file."""

import math
import os
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
import waves  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def uneven_time(stop, step=3e-12, seed=5):
    generator = numpy.random.default_rng(seed)
    return numpy.concatenate([[0.0], numpy.cumsum(step * (0.5 + generator.random(int(stop / step))))])


def known_bank(inductance=2.64e-9, c0=680e-15, unit=10e-15):
    bits = [unit * 2 ** bit for bit in range(model.BITS)]
    # bit 2 a little off binary, as a drawn bank is
    bits[2] *= 1.07
    return inductance, c0, bits


# frequency and swing

def test_crossing_frequency_of_a_known_sine():
    time = uneven_time(2e-9)
    wave = 1.3 * numpy.sin(2 * math.pi * 3.7e9 * time + 0.4)
    assert model.crossing_frequency(time, wave, 0.3e-9, 1.4e-9) == pytest.approx(3.7e9, rel=1e-4)


def test_crossing_frequency_is_not_off_by_two():
    time = uneven_time(2e-9)
    wave = numpy.sin(2 * math.pi * 4.488e9 * time)
    found = model.crossing_frequency(time, wave, 0.3e-9, 1.4e-9)
    assert abs(found / 4.488e9 - 1) < 1e-3


def test_crossing_frequency_fails_on_too_few_crossings():
    time = uneven_time(2e-9)
    with pytest.raises(waves.MeasureError):
        model.crossing_frequency(time, numpy.sin(2 * math.pi * 1e9 * time), 0.3e-9, 1.4e-9)


def test_crossing_frequency_fails_on_a_glitch():
    time = numpy.linspace(0, 2e-9, 4001)
    wave = numpy.sin(2 * math.pi * 4e9 * time)
    # a dip that touches zero near a crest is a falling crossing with no rising one after it
    wave[(time > 0.81e-9) & (time < 0.83e-9)] = 0.0
    with pytest.raises(waves.MeasureError):
        model.crossing_frequency(time, wave, 0.3e-9, 1.4e-9)


def test_swing_is_peak_to_peak():
    time = uneven_time(2e-9, step=1e-12)
    wave = 1.1 * numpy.sin(2 * math.pi * 4e9 * time)
    assert model.swing(time, wave, 0.3e-9, 1.4e-9) == pytest.approx(2.2, rel=2e-3)


# bank fit

def test_fit_gives_back_inductance_c0_and_bits():
    inductance, c0, bits = known_bank()
    frequencies = {code: model.bank_frequency(inductance, c0, bits, code) for code in model.CODES}
    found_c0, found_bits, found_pull = model.fit_bank(frequencies, inductance)
    assert found_c0 == pytest.approx(c0, rel=1e-9)
    assert found_bits == pytest.approx(bits, rel=1e-9)
    assert found_pull == 0


def swings_falling(top=2.4, bottom=1.5):
    return {code: top - (top - bottom) * code / model.CODES[-1] for code in model.CODES}


@pytest.mark.parametrize("pull", [-0.03, 0.02])
def test_fit_gives_back_the_amplitude_pull(pull):
    inductance, c0, bits = known_bank()
    swings = swings_falling()
    frequencies = {code: model.bank_frequency(inductance, c0, bits, code, pull, swings) for code in model.CODES}
    found_c0, found_bits, found_pull = model.fit_bank(frequencies, inductance, swings)
    assert found_pull == pytest.approx(pull, abs=1e-9)
    assert found_c0 == pytest.approx(c0, rel=1e-9)
    assert found_bits == pytest.approx(bits, rel=1e-7)


def test_amplitude_pull_lowers_the_frequency_at_a_lower_swing():
    # swing 2 at code 0 and 1.6 at code 31: a pull of 0.04 takes 0.04 x 0.25 = 1% off code 31
    swings = {0: 2.0, 31: 1.6}
    assert model.amplitude_factor(swings, 31, 0.04) == pytest.approx(0.99, rel=1e-12)
    assert model.amplitude_factor(swings, 0, 0.04) == 1
    bits = [0.0] * model.BITS
    assert model.bank_frequency(1e-9, 1e-12, bits, 31, 0.04, swings) == pytest.approx(0.99 * 5.0329212e9, rel=1e-6)


def test_fit_fails_without_the_last_code():
    inductance, c0, bits = known_bank()
    frequencies = {code: model.bank_frequency(inductance, c0, bits, code) for code in model.CODES[:-1]}
    with pytest.raises(waves.MeasureError):
        model.fit_bank(frequencies, inductance)


def test_bank_frequency_of_a_known_tank():
    # 1 nH and 1 pF resonate at 5.0329 GHz
    assert model.bank_frequency(1e-9, 1e-12, [0.0] * model.BITS, 0) == pytest.approx(5.0329212e9, rel=1e-6)
    # code 1 adds bit 0, and code 16 bit 4
    bits = [1e-12, 0, 0, 0, 3e-12]
    assert model.bank_frequency(1e-9, 1e-12, bits, 1) == pytest.approx(5.0329212e9 / math.sqrt(2), rel=1e-6)
    assert model.bank_frequency(1e-9, 1e-12, bits, 16) == pytest.approx(5.0329212e9 / 2, rel=1e-6)


def test_fit_fails_without_a_one_hot_code():
    inductance, c0, bits = known_bank()
    frequencies = {code: model.bank_frequency(inductance, c0, bits, code) for code in model.CODES if code != 8}
    with pytest.raises(waves.MeasureError):
        model.fit_bank(frequencies, inductance)


# worst cases, in both orders

def test_worst_relative_picks_the_worst_in_either_order():
    reference = {1: 100.0, 2: 200.0, 3: 300.0}
    assert model.worst_relative({1: 101.0, 2: 196.0, 3: 300.0}, reference) == (pytest.approx(2.0), 2)
    assert model.worst_relative({1: 96.0, 2: 202.0, 3: 300.0}, reference) == (pytest.approx(4.0), 1)


def test_worst_relative_fails_on_a_missing_point():
    with pytest.raises(waves.MeasureError):
        model.worst_relative({1: 100.0}, {1: 100.0, 2: 200.0})


def test_largest_step_picks_the_worst_in_either_order():
    frequencies = {code: 4e9 * (1 - 0.006 * code) for code in model.CODES}
    frequencies[20] = frequencies[19] * (1 - 0.012)
    step, code = model.largest_step(frequencies)
    assert code in (19, 20)
    assert step == pytest.approx(100 * (frequencies[19] / frequencies[20] - 1), rel=1e-9)
    reversed_bank = {code: frequencies[31 - code] for code in model.CODES}
    step_reversed, code_reversed = model.largest_step(reversed_bank)
    assert step_reversed == pytest.approx(step, rel=1e-9)
    assert code_reversed == 30 - code


def test_largest_step_of_all_names_its_band():
    bank = {code: 4e9 * (1 - 0.006 * code) for code in model.CODES}
    rough = dict(bank)
    rough[7] = rough[6] * (1 - 0.009)
    assert model.largest_step_of_all({1: bank, 2: rough, 3: bank})[1] == (2, 6)
    assert model.largest_step_of_all({1: rough, 2: bank, 3: bank})[1] == (1, 6)


def test_largest_step_fails_on_a_missing_code():
    with pytest.raises(waves.MeasureError):
        model.largest_step({code: 4e9 for code in range(31)})


# hop

def test_relaxation_gives_back_its_time_constant_rising_and_falling():
    times = numpy.arange(0, 4e-9, 0.28e-9)
    rising = 2.6 - 0.05 * numpy.exp(-times / 0.85e-9)
    falling = 2.55 + 0.05 * numpy.exp(-times / 0.6e-9)
    assert model.relaxation(times, rising)[0] == pytest.approx(0.85e-9, rel=0.02)
    tau, start, end = model.relaxation(times, falling)
    assert tau == pytest.approx(0.6e-9, rel=0.02)
    assert (start, end) == (pytest.approx(2.6, rel=1e-4), pytest.approx(2.55, rel=1e-4))


def test_relaxation_fails_on_too_few_cycles():
    with pytest.raises(waves.MeasureError):
        model.relaxation([0, 1e-10, 2e-10], [1, 1.1, 1.15])


def test_gate_timing_of_a_known_edge():
    vdd = 1.8
    time = numpy.arange(0, 3e-9, 1e-12)
    start, tau = 1.15e-9, 110e-12
    rising = numpy.where(time < start, 0.0, vdd * (1 - numpy.exp(-(time - start) / tau)))
    delay, found_tau = model.gate_timing(time, rising, 1.0e-9, vdd, rising=True)
    assert found_tau == pytest.approx(tau, rel=0.02)
    assert delay == pytest.approx(0.15e-9, abs=3e-12)
    # the same edge falling is read from the supply down, and a rising reading of it finds no edge
    delay_falling, _ = model.gate_timing(time, vdd - rising, 1.0e-9, vdd, rising=False)
    assert delay_falling == pytest.approx(0.15e-9, abs=3e-12)
    with pytest.raises(waves.MeasureError):
        model.gate_timing(time, vdd - rising, 1.0e-9, vdd, rising=True)


# inputs

def test_coils_of_the_generator():
    found = model.coils()
    assert {band: inductance for band, (_, inductance) in found.items()} == {
        1: pytest.approx(2.64e-9), 2: pytest.approx(1.996e-9), 3: pytest.approx(1.56e-9)}


def test_coils_fail_when_one_is_missing():
    with pytest.raises(waves.MeasureError):
        model.coils(os.path.join(CASES, "model_two_coils.spice"))


def test_gate_node_extracted_and_schematic():
    assert model.gate_node(os.path.join(CASES, "model_core_extracted.spice"), 3) == "xcore.xsw3_gate1_p"
    assert model.gate_node(os.path.join(ROOT, "circuits", "hopswitch.spice"), 1) == "xcore.xsw1.gate1_p"
    with pytest.raises(waves.MeasureError):
        model.gate_node(os.path.join(CASES, "model_two_coils.spice"), 1)


def test_kick_lines_are_read_and_garbled_ones_fail():
    log = "kick 4 0.0241 4 0.0233 4 0.0250\nnoise\nkick 4 0.0242 4 0.0234 4 0.0251\n"
    found = model.learnt_kicks(log)
    assert found == {1: {4: 0.0242}, 2: {4: 0.0234}, 3: {4: 0.0251}}
    with pytest.raises(waves.MeasureError):
        model.learnt_kicks("kick 4 0.0241 4 nan(ind) 4 0.0250\n")
    with pytest.raises(waves.MeasureError):
        model.learnt_kicks("kick 4 0.0241 4 0.0233\n")
    with pytest.raises(waves.MeasureError):
        model.learnt_kicks("kick 4 0.0241 4 0.0233 4 5.0\n")


def test_run_temperatures_in_order():
    log = ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nkick 13 0.02 13 0.02 13 0.02\n"
           "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n")
    assert model.run_temperatures(log) == [-40.0, 85.0]
    assert model.run_temperatures("no analysis\n") == []


def test_model_output_is_read():
    with open(os.path.join(CASES, "model_tb_good.log")) as stream:
        found = model.read_model_output(stream.read())
    assert found["end_code"] == {1: 12, 2: 14, 3: 13}
    assert found["cal_time_us"] == pytest.approx(72.3167)
    assert found["frequency"][3][31] == pytest.approx(4.063e9)
    assert found["hop_lo_1ns"] < found["hop_lo_settled"]


@pytest.mark.parametrize("name", ["model_tb_no_end_code.log", "model_tb_garbled.log", "model_tb_short_table.log"])
def test_model_output_missing_or_garbled_fails(name):
    with open(os.path.join(CASES, name)) as stream:
        text = stream.read()
    with pytest.raises(waves.MeasureError):
        model.read_model_output(text)


def test_code_run_without_its_file_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        model.read_code_run(str(tmp_path / "code7.txt"))


# the model reads what the bench writes

def run_model(tmp_path, parameters=None):
    binary = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), os.path.join(CASES, "model_probe.sv"),
                    os.path.join(ROOT, "model", "hopgen_model.sv")], check=True, capture_output=True)
    command = ["vvp", "-n", str(binary)] + ([f"+model_params={parameters}"] if parameters else [])
    return subprocess.run(command, capture_output=True, text=True)


def frequency_table(text):
    found = {}
    for line in text.split("\n"):
        fields = line.split()
        if fields[:1] == ["frequency"]:
            found[(int(fields[1]), int(fields[2]))] = float(fields[3])
    return found


def test_model_defaults_put_code_13_on_the_carriers(tmp_path):
    table = frequency_table(run_model(tmp_path).stdout)
    for band, carrier in model.CARRIERS.items():
        assert table[(band, 13)] == pytest.approx(carrier, rel=1e-9)
        assert table[(band, 0)] > table[(band, 31)]


def test_model_reads_the_parameters_that_the_bench_writes(tmp_path):
    inductance, c0, bits = known_bank()
    banks = {band: (c0 * band, bits, 0.02 * band) for band in model.BANDS}
    swings = {band: swings_falling() for band in model.BANDS}
    hop = {"driver_delay": 150e-12, "gate_tau": 100e-12}
    hop.update({f"{name}{band}": value for band in model.BANDS
                for name, value in (("lo_gain", 0.2), ("deselected", 0.98), ("relax_tau", 0.8e-9))})
    path = tmp_path / "parameters.txt"
    model.write_parameters(str(path), {band: inductance for band in model.BANDS}, banks, swings, hop)
    table = frequency_table(run_model(tmp_path, str(path)).stdout)
    for band in model.BANDS:
        for code in model.CODES:
            expected = model.bank_frequency(inductance, c0 * band, bits, code, 0.02 * band, swings[band])
            assert table[(band, code)] == pytest.approx(expected, rel=1e-6)


def test_model_stops_on_a_garbled_parameter_file(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("inductance 1 0 2.64e-9\nc0 1 zero 6.8e-13\n")
    assert run_model(tmp_path, str(path)).returncode != 0
    path.write_text("inductance 1 0 2.64e-9\ncapacitance 1 0 6.8e-13\n")
    assert run_model(tmp_path, str(path)).returncode != 0
    assert run_model(tmp_path, str(tmp_path / "none.txt")).returncode != 0


def test_hop_parameters_of_a_known_record():
    vdd, start = 1.8, model.HOP_AT + 0.3e-9
    time = uneven_time(model.HOP_STOP, step=1e-12, seed=9)
    after = time >= start
    since = numpy.where(after, time - start, 0.0)

    def tone(hertz, peak_to_peak):
        return peak_to_peak / 2 * numpy.sin(2 * math.pi * hertz * time + 0.2)

    record = {"time": time,
              "pin1": numpy.clip((time - model.HOP_AT) / 100e-12, 0, 1) * vdd,
              "gate1": numpy.where(after, vdd * (1 - numpy.exp(-since / 80e-12)), 0.0),
              "gate3": numpy.where(after, vdd * numpy.exp(-since / 60e-12), vdd),
              "tank1": tone(3.4e9, numpy.where(after, 2.6, 2.6 * 1.01)),
              "tank2": tone(3.9e9, 2.3 * (1 - 0.08 * numpy.exp(-time / 0.5e-9))),
              "tank3": tone(4.4e9, numpy.where(after, 2.1 * 0.985, 2.1)),
              "lo": numpy.where(after, tone(3.4e9, 0.55), tone(4.4e9, 0.5))}
    found, transistors = model.hop_parameters(record, vdd, {1: 2.6, 2: 2.3 / 0.99, 3: 2.1})
    # the select crosses half supply 50 ps into its edge
    assert found["driver_delay"] == pytest.approx(0.25e-9, abs=3e-12)
    assert found["gate_tau"] == pytest.approx(80e-12, rel=0.03)
    assert found["deselected1"] == pytest.approx(1.01, abs=2e-3)
    assert found["deselected2"] == pytest.approx(0.99, abs=2e-3)
    assert found["deselected3"] == pytest.approx(0.985, abs=2e-3)
    assert found["relax_tau2"] == pytest.approx(0.5e-9, rel=0.05)
    assert found["relax_tau1"] == pytest.approx(0.5e-9 * 3960 / 3432, rel=0.05)
    assert found["lo_gain1"] == pytest.approx(0.55 / 2.6, rel=5e-3)
    assert found["lo_gain3"] == pytest.approx(0.5 / 2.1, rel=5e-3)
    assert transistors < 0.5
