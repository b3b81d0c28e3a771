"""Tests of the model bench's readers and its pick of the latest bit."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

WORDPAIR = """\
.subckt wordpair RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RROW0 RROW1 WROW0 WROW1 RCOL WCOL SETP VWL VDD VSS
X1 rf0 xbit0_0_qb RBL0 VSS sg13_lv_nmos w=0.3u l=0.13u
C1 RCOL VSS 2f
C2 RCOL RROW0 0.5f
C3 RROW0 rsel0 1.5e-15
C4 rsel0 VSS 9f
.ends wordpair
"""


def test_spice_numbers():
    assert model_bench.spice_number("2f") == pytest.approx(2e-15)
    assert model_bench.spice_number("1.5e-15") == pytest.approx(1.5e-15)
    assert model_bench.spice_number("0.3u") == pytest.approx(3e-7)
    assert model_bench.spice_number("12") == pytest.approx(12.0)


def test_garbled_number_fails():
    with pytest.raises(BenchError):
        model_bench.spice_number("two femto")


def test_port_loads_sum_every_capacitor_on_the_port():
    loads = model_bench.wordpair_loads(WORDPAIR)
    # C1 and C2 on RCOL, C2 and C3 on RROW0; the inner net rsel0 is no port
    assert loads["RCOL"] == pytest.approx(2.5e-15)
    assert loads["RROW0"] == pytest.approx(2.0e-15)
    assert loads["RROW1"] == 0
    assert "rsel0" not in loads


def test_missing_wordpair_fails():
    with pytest.raises(BenchError):
        model_bench.wordpair_loads(".subckt other A B\n.ends other\n")


def test_latest_bit_in_both_orders():
    assert model_bench.latest([1.2e-9, 3.4e-9]) == 3.4e-9
    assert model_bench.latest([3.4e-9, 1.2e-9]) == 3.4e-9


def test_no_times_fails():
    with pytest.raises(BenchError):
        model_bench.latest([])


def test_figures_read_and_fail():
    log = "t_row = 5.07517E-08\nt_column = 5.07938E-08\n"
    values = model_bench.figures(log, ["t_row", "t_column"], "front")
    assert values["t_column"] - values["t_row"] == pytest.approx(4.21e-11)
    with pytest.raises(BenchError):
        model_bench.figures(log, ["t_strobe"], "front")
    with pytest.raises(BenchError):
        model_bench.figures("t_row = failed\n", ["t_row"], "front")


def test_error_is_a_magnitude_of_the_transistor_figure():
    assert model_bench.error_pct(2.0, 2.5) == pytest.approx(20.0)
    assert model_bench.error_pct(3.0, 2.5) == pytest.approx(20.0)
    assert model_bench.error_pct(2.5, 2.0) == pytest.approx(25.0)
