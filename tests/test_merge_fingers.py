import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import merge_fingers  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def devices(lines):
    return [line.split() for line in lines if merge_fingers.is_mosfet(line.split())]


def read_case():
    with open(os.path.join(CASES, "fingers.spice")) as stream:
        return stream.readlines()


def test_fingers_merge_with_summed_width_and_areas():
    merged = devices(merge_fingers.merge(read_case()))
    assert len(merged) == 2
    first = dict(item.split("=") for item in merged[0][6:])
    assert float(first["w"]) == pytest.approx(15)
    assert int(first["nf"]) == 3
    assert float(first["ad"]) == pytest.approx(3.5)
    assert float(first["ps"]) == pytest.approx(22)
    assert float(first["l"]) == pytest.approx(0.15)


def test_other_device_and_every_capacitor_kept():
    merged = merge_fingers.merge(read_case())
    second = dict(item.split("=") for item in devices(merged)[1][6:])
    assert float(second["w"]) == pytest.approx(2) and int(second["nf"]) == 1
    assert sum(line.startswith("C") for line in merged) == 2
    assert any("res_high_po_0p35" in line for line in merged)


def test_different_gate_or_length_stays_apart():
    lines = [".subckt c a b g h vss\n",
             "X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
             "X1 a h b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
             "X2 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.5\n"]
    assert len(devices(merge_fingers.merge(lines))) == 3


def test_garbled_device_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 l=0.15\n"])
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=abc l=0.15\n"])


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.main(str(source), str(tmp_path / "out.spice"))
