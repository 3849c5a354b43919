"""Tests of the own layout rule script"""

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV, CONT, PSD = (1, 0), (6, 0), (14, 0)
METAL1, METAL2, METAL3, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def clean_case(cell, tie_x=10.0, gaps=None):
    """Legal shapes, with one space per rule that a case can narrow."""
    gaps = {"M1.e": 0.25, "M2.e": 0.25, "M5.e": 0.25, "M3.f": 0.7, "TM2.bR": 5.5, **(gaps or {})}

    # N+ area and a substrate tie
    box(cell, ACTIV, 0, 0, 2, 1)
    box(cell, ACTIV, tie_x, 0, tie_x + 0.4, 1)
    box(cell, PSD, tie_x - 0.1, -0.1, tie_x + 0.5, 1.1)
    box(cell, CONT, tie_x + 0.12, 0.42, tie_x + 0.28, 0.58)

    # wide lines beside a narrow neighbour
    box(cell, METAL1, 0, 10, 0.5, 15)
    box(cell, METAL1, 0.5 + gaps["M1.e"], 11, 0.9 + gaps["M1.e"], 14)
    box(cell, METAL2, 0, 20, 0.5, 25)
    box(cell, METAL2, 0.5 + gaps["M2.e"], 21, 0.9 + gaps["M2.e"], 24)
    box(cell, METAL5, 0, 30, 0.5, 35)
    box(cell, METAL5, 0.5 + gaps["M5.e"], 31, 0.9 + gaps["M5.e"], 34)
    box(cell, METAL3, 0, 40, 12, 52)
    box(cell, METAL3, 12 + gaps["M3.f"], 40, 13 + gaps["M3.f"], 52)
    box(cell, TOPMETAL2, 0, 60, 6, 120)
    box(cell, TOPMETAL2, 6 + gaps["TM2.bR"], 60, 8 + gaps["TM2.bR"], 120)

    # narrow lines at the plain spacing
    box(cell, METAL1, 20, 10, 20.3, 15)
    box(cell, METAL1, 20.48, 10, 20.78, 15)


def write_case(path, **changes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    clean_case(cell, **changes)
    library.write_gds(str(path))
    return path


def run_rules(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=120)
    print(result.stdout)
    return result


def test_clean_case_passes(tmp_path):
    result = run_rules(write_case(tmp_path / "clean.gds"))
    assert result.returncode == 0
    assert "PASS" in result.stdout
    assert "farthest N+ from a substrate tie: 10.00 um" in result.stdout


def test_far_tie_fails(tmp_path):
    result = run_rules(write_case(tmp_path / "far_tie.gds", tie_x=25.0))
    assert result.returncode == 1
    assert "LU.b violation" in result.stdout


@pytest.mark.parametrize("rule, gap", [
    ("M1.e", 0.2),
    ("M2.e", 0.22),
    ("M5.e", 0.22),
    ("M3.f", 0.5),
    ("TM2.bR", 4.0),
])
def test_narrow_space_fails(tmp_path, rule, gap):
    result = run_rules(write_case(tmp_path / f"{rule}.gds", gaps={rule: gap}))
    assert result.returncode == 1
    assert f"{rule} violation: space {gap:.3f}" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "ERROR" in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run_rules(path)
    assert result.returncode == 2
    assert "ERROR" in result.stdout


def test_empty_cell_fails(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell("case")
    path = tmp_path / "empty.gds"
    library.write_gds(str(path))
    result = run_rules(path)
    assert result.returncode == 2
