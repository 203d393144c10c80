"""Tests of what the calibration logic bench reads from Icarus."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fsm  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
FINISH = "benches/fsm_tb.sv:723: $finish called at 1000 (1fs)"


def read(name):
    with open(os.path.join(CASES, name)) as source:
        return source.read()


def without(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start)) + "\n"


def timed(*times):
    lines = [f"calibration time case{index} {value} us" for index, value in enumerate(times)]
    return "\n".join(lines + ["failures = 0", FINISH]) + "\n"


# bench around the model
def test_fsm_known_answer():
    assert fsm.fsm_figures(read("fsm_tb.log")) == (3, 74.902)


def test_longest_time_in_either_order():
    assert fsm.fsm_figures(timed(71.5, 74.25))[1] == 74.25
    assert fsm.fsm_figures(timed(74.25, 71.5))[1] == 74.25
    assert fsm.fsm_figures(timed(72.0, 79.5, 71.0))[1] == 79.5


@pytest.mark.parametrize("start", ["failures =", "calibration time", "benches/fsm_tb.sv:723: $finish"])
def test_fsm_missing_line_fails(start):
    with pytest.raises(fsm.BenchError):
        fsm.fsm_figures(without(read("fsm_tb.log"), start))


@pytest.mark.parametrize("old, new", [
    ("failures = 3", "failures = three"),
    ("failures = 3", "failures = 3.5"),
    ("failures = 3", "failures = 3\nfailures = 3"),
    ("failures = 3", "failures = 4"),
    ("72.311 us", "72.3.11 us"),
    ("72.311 us", "72.311"),
    ("15.038 us", "15.038 ms"),
    ("cases run 4", "ERROR: fsm_tb.sv:40: out of range\ncases run 4"),
])
def test_fsm_garbled_output_fails(old, new):
    text = read("fsm_tb.log")
    assert old in text
    with pytest.raises(fsm.BenchError):
        fsm.fsm_figures(text.replace(old, new))


@pytest.mark.parametrize("start", ["FAIL past_code0", "FAIL dead_from_reset"])
def test_fsm_unlisted_failure_fails(start):
    with pytest.raises(fsm.BenchError):
        fsm.fsm_figures(without(read("fsm_tb.log"), start))


# reset test
def test_reset_known_answer():
    assert fsm.reset_figures(read("reset_tb.log")) == 1


@pytest.mark.parametrize("start", ["unknown_outputs =", "benches/reset_tb.sv:104: $finish", "unknown with"])
def test_reset_missing_line_fails(start):
    with pytest.raises(fsm.BenchError):
        fsm.reset_figures(without(read("reset_tb.log"), start))


@pytest.mark.parametrize("new", ["unknown_outputs = one", "unknown_outputs = -1", "unknown_outputs ="])
def test_reset_garbled_output_fails(new):
    with pytest.raises(fsm.BenchError):
        fsm.reset_figures(read("reset_tb.log").replace("unknown_outputs = 1", new))


# Icarus runs of the reset test
def copy_logic(folder, edit=None):
    os.makedirs(os.path.join(folder, "logic"))
    os.makedirs(os.path.join(folder, "benches"))
    for path in ("logic/hopcal.sv", "benches/reset_tb.sv"):
        with open(os.path.join(ROOT, path)) as source:
            text = source.read()
        if edit and path == "logic/hopcal.sv":
            text = edit(text)
        with open(os.path.join(folder, path), "w") as copy:
            copy.write(text)


def test_reset_test_of_the_design(tmp_path):
    assert fsm.reset_figures(fsm.simulate("reset_tb", fsm.BENCHES["reset_tb"], str(tmp_path))) == 0


def test_reset_test_finds_a_flop_without_reset(tmp_path):
    line = "            cal_fault <= 1'b0;\n            pre_en <= 1'b0;\n"

    def drop_reset(text):
        assert line in text
        return text.replace(line, "            pre_en <= 1'b0;\n", 1)

    copy_logic(str(tmp_path / "project"), drop_reset)
    text = fsm.simulate("reset_tb", fsm.BENCHES["reset_tb"], str(tmp_path), root=str(tmp_path / "project"))
    assert fsm.reset_figures(text) == 2


def test_compile_error_fails(tmp_path):
    copy_logic(str(tmp_path / "project"), lambda text: text.replace("endmodule", ""))
    with pytest.raises(fsm.BenchError):
        fsm.simulate("reset_tb", fsm.BENCHES["reset_tb"], str(tmp_path), root=str(tmp_path / "project"))


def test_missing_source_fails(tmp_path):
    with pytest.raises(fsm.BenchError):
        fsm.simulate("fsm_tb", ["benches/fsm_tb.sv", "logic/absent.sv"], str(tmp_path))


def test_script_exits_nonzero_without_icarus(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    environment = dict(os.environ, PATH=str(empty), SIGNOFF_DIR=str(tmp_path))
    ran = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "fsm.py")], env=environment,
                         capture_output=True, text=True)
    assert ran.returncode != 0
    assert "failures =" not in ran.stdout
