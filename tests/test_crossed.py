import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import crossed  # noqa: E402


def test_figures_read_from_a_log():
    values = crossed.read_figures("ratio = 32\n  supply_ma = 6.25e0\nnoise line\nworst_v = -1.5e-1 \n")
    assert values == {"ratio": 32.0, "supply_ma": 6.25, "worst_v": -0.15}


def test_garbled_value_is_not_read():
    assert crossed.read_figures("ratio = abc\nratio=\n") == {}


def test_bounds_both_ways():
    assert crossed.verdict(32.0, 31.9, 32.1) == ("32", True)
    assert crossed.verdict(16.0, 31.9, 32.1)[1] is False
    assert crossed.verdict(1.96, None, 1.95)[1] is False
    assert crossed.verdict(1.94, None, 1.95)[1] is True
    assert crossed.verdict(290.0, 300.0, None)[1] is False


def test_missing_figure_fails():
    assert crossed.verdict(None, 31.9, 32.1) == ("not measured", False)
