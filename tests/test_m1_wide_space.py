"""Tests of tools/m1_wide_space.py on the small Metal1 drawings of tests/cases/m1_wide_space.txt."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import m1_wide_space  # noqa: E402

SCRIPT = [sys.executable, str(ROOT / "tools" / "m1_wide_space.py")]


def read_cases():
    cases = {}
    for line in (ROOT / "tests" / "cases" / "m1_wide_space.txt").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, expected, rest = line.split(maxsplit=2)
        boxes = [tuple(float(v) for v in part.split()) for part in rest.split(";")]
        cases[name] = (int(expected), boxes)
    return cases


CASES = read_cases()


def drawing(tmp_path, name, boxes, layer=(8, 0)):
    """A GDS file with one top cell holding the boxes, in um, on one layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    index = layout.layer(*layer)
    for box in boxes:
        top.shapes(index).insert(db.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)


@pytest.mark.parametrize("name", sorted(CASES))
def test_case(tmp_path, name):
    expected, boxes = CASES[name]
    found, _ = m1_wide_space.faults(drawing(tmp_path, name, boxes))
    assert len(found) == expected


def test_exit_status(tmp_path):
    bad = drawing(tmp_path, "bad", CASES["rails_too_close"][1])
    good = drawing(tmp_path, "good", CASES["rails_at_the_rule"][1])
    assert subprocess.run(SCRIPT + [good], capture_output=True).returncode == 0
    assert subprocess.run(SCRIPT + [good, bad], capture_output=True).returncode == 1
    missing = subprocess.run(SCRIPT + [bad, str(tmp_path / "missing.gds")], capture_output=True, text=True)
    assert missing.returncode == 2
    assert "can't check M1.e" in missing.stdout


def test_no_metal1(tmp_path):
    path = drawing(tmp_path, "metal2_only", [(0, 0, 1, 1)], layer=(10, 0))
    with pytest.raises(ValueError):
        m1_wide_space.faults(path)
    assert subprocess.run(SCRIPT + [path], capture_output=True).returncode == 2
