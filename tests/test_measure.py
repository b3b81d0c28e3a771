"""Tests of tools/measure.py on curves and edges whose answers are worked out by hand."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# The butterfly cases are ideal piecewise-linear inverters on a 1 V supply, sampled
# every 5 mV. An inverter (a, b) gives 1 V up to an input of a, falls linearly to
# 0 V at b, and stays at 0 V. INV1 is (0.4, 0.6) in every case.
#
# symmetric, INV2 (0.4, 0.6): the square of each lobe runs from (0, 0.6) to
# (0.4, 1.0), so both lobes are 400 mV.
#
# asymmetric, INV2 (0.2, 0.4): the Q = 0 lobe has its corner at (0, 0.4) and
# 0.4 + s = 5 (0.6 - s), s = 2.6 / 6. The Q = 1 lobe has its corner at (0.6, 0)
# and 0.6 + s = 5 (0.4 - s), s = 1.4 / 6. The figure is the smaller, 233.33 mV.
#
# monostable, INV2 (0.2, 0.4) with its high level at 0.35 V: Q cannot rise past
# the trip of INV1. Along t = q - qb the diagonal gap 2s between the curves is
# narrowest at t = 0.15, where it is 0.35 V, so the missing lobe reads -175 mV.

TOLERANCE_MV = 0.01


def run(argv, capsys):
    code = measure.main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figure(output, name="snm_mv"):
    for line in output.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise AssertionError(f"{name} not printed in {output!r}")


def piecewise(x, low, high, top=1.0):
    return np.interp(x, [0.0, low, high, 1.0], [top, top, 0.0, 0.0])


# Butterfly

def test_symmetric_butterfly():
    snm, lobe_q0, lobe_q1 = measure.snm_file(CASES / "butterfly_symmetric.txt")
    assert snm * 1e3 == pytest.approx(400.0, abs=TOLERANCE_MV)
    assert lobe_q0 * 1e3 == pytest.approx(400.0, abs=TOLERANCE_MV)
    assert lobe_q1 * 1e3 == pytest.approx(400.0, abs=TOLERANCE_MV)


@pytest.mark.parametrize(
    "name, q0, q1",
    [
        ("butterfly_asymmetric.txt", 2600 / 6, 1400 / 6),
        ("butterfly_asymmetric_swapped.txt", 1400 / 6, 2600 / 6),
    ],
)
def test_asymmetric_butterfly_takes_smaller_lobe(name, q0, q1):
    snm, lobe_q0, lobe_q1 = measure.snm_file(CASES / name)
    assert lobe_q0 * 1e3 == pytest.approx(q0, abs=TOLERANCE_MV)
    assert lobe_q1 * 1e3 == pytest.approx(q1, abs=TOLERANCE_MV)
    assert snm * 1e3 == pytest.approx(1400 / 6, abs=TOLERANCE_MV)


def test_asymmetric_butterfly_either_curve_first():
    sweep = np.linspace(0.0, 1.0, 201)
    inv1 = piecewise(sweep, 0.4, 0.6)
    inv2 = piecewise(sweep, 0.2, 0.4)
    forward = measure.butterfly(sweep, inv1, sweep, inv2)
    backward = measure.butterfly(sweep, inv2, sweep, inv1)
    assert min(forward) * 1e3 == pytest.approx(1400 / 6, abs=TOLERANCE_MV)
    assert min(backward) * 1e3 == pytest.approx(1400 / 6, abs=TOLERANCE_MV)
    assert forward == pytest.approx(backward[::-1], abs=1e-9)


def test_snm_command_prints_figure(capsys):
    code, out, _ = run(["snm", str(CASES / "butterfly_asymmetric.txt")], capsys)
    assert code == 0
    assert figure(out) == pytest.approx(1400 / 6, abs=0.01)


def test_monostable_cell_reads_negative(capsys):
    code, out, err = run(["snm", str(CASES / "butterfly_monostable.txt"), "--lobes"], capsys)
    assert code == 0
    assert figure(out) == pytest.approx(-175.0, abs=TOLERANCE_MV)
    assert figure(out, "snm_q0_mv") == pytest.approx(2600 / 6, abs=TOLERANCE_MV)
    assert "monostable" in err


def test_relative_file_is_read_in_run_folder(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    code, out, _ = run(["snm", "butterfly_symmetric.txt"], capsys)
    assert code == 0
    assert figure(out) == pytest.approx(400.0, abs=TOLERANCE_MV)


# Bad input must fail and print no figure

@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.txt", "no such file"),
        ("empty.txt", "empty file"),
        ("garbled.txt", "line 41"),
        ("butterfly_truncated.txt", "not across the"),
        ("butterfly_no_lobes.txt", "not a butterfly"),
    ],
)
def test_bad_input_fails(name, message, capsys):
    code, out, err = run(["snm", str(CASES / name)], capsys)
    assert code != 0
    assert out == ""
    assert message in err


def test_non_inverting_curve_fails():
    sweep = np.linspace(0.0, 1.0, 101)
    with pytest.raises(MeasureError, match="does not invert"):
        measure.butterfly(sweep, sweep, sweep, piecewise(sweep, 0.4, 0.6))


def test_missing_file_exit_status():
    result = subprocess.run(
        [sys.executable, str(ROOT / "tools" / "measure.py"), "snm", str(CASES / "missing.txt")],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 1
    assert "snm_mv" not in result.stdout


# Edges
#
# edges.txt on uneven time steps, both 0 to 1 V:
#   in   rises 1.00 to 1.10 ns, falls 5.0 to 5.2 ns, rises again 8.0 to 8.1 ns
#   out  falls 1.3 to 1.5 ns, rises 5.5 to 5.9 ns

@pytest.fixture(scope="module")
def edges():
    time, (wave_in, wave_out) = measure.vectors(measure.read_wrdata(CASES / "edges.txt"), 2)
    return time, wave_in, wave_out


@pytest.mark.parametrize(
    "which, level, edge, n, expected_ns",
    [
        ("in", 0.5, "rise", 1, 1.05),
        ("in", 0.5, "fall", 1, 5.10),
        ("in", 0.5, "rise", 2, 8.05),
        ("in", 0.5, "either", 2, 5.10),
        ("in", 0.25, "rise", 1, 1.025),
        ("in", 0.25, "fall", 1, 5.15),
        ("out", 0.5, "fall", 1, 1.40),
        ("out", 0.5, "rise", 1, 5.70),
        ("out", 0.9, "rise", 1, 5.86),
    ],
)
def test_crossing(edges, which, level, edge, n, expected_ns):
    time, wave_in, wave_out = edges
    wave = wave_in if which == "in" else wave_out
    assert measure.crossing(time, wave, level, edge, n=n) * 1e9 == pytest.approx(expected_ns, abs=1e-6)


def test_crossing_after(edges):
    time, wave_in, _ = edges
    assert measure.crossing(time, wave_in, 0.5, "rise", after=2e-9) * 1e9 == pytest.approx(8.05, abs=1e-6)


def test_delay(edges):
    time, wave_in, wave_out = edges
    assert measure.delay(time, wave_in, wave_out, 0.5, "rise", "fall") * 1e9 == pytest.approx(0.35, abs=1e-6)
    assert measure.delay(time, wave_in, wave_out, 0.5, "fall", "rise") * 1e9 == pytest.approx(0.60, abs=1e-6)


def test_missing_edge_fails(edges):
    time, wave_in, wave_out = edges
    with pytest.raises(MeasureError):
        measure.crossing(time, wave_in, 0.5, "fall", n=2)
    with pytest.raises(MeasureError):
        measure.delay(time, wave_in, wave_out, 0.5, "rise", "fall", n=2)
    with pytest.raises(MeasureError):
        measure.crossing(time, wave_in, 1.5, "rise")


def test_delay_command(capsys):
    argv = ["delay", str(CASES / "edges.txt"), "--level", "0.5", "--trigger-edge", "fall", "--target-edge", "rise"]
    code, out, _ = run(argv, capsys)
    assert code == 0
    assert figure(out, "delay_ns") == pytest.approx(0.60, abs=1e-4)
