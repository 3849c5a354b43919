"""Tests of the own layout rule script"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV, CONT, PSD = (1, 0), (6, 0), (14, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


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


# Thresholds as the kit's DRC deck sets them
# They are written out here, not read from the script, so that a changed value in the script fails.
LATCHUP_LIMIT = 20.0
THRESHOLDS = [
    # rule, layer, width above, run above, least space
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
    ("M2.e", METAL2, 0.39, 1.0, 0.24),
    ("M3.e", METAL3, 0.39, 1.0, 0.24),
    ("M4.e", METAL4, 0.39, 1.0, 0.24),
    ("M5.e", METAL5, 0.39, 1.0, 0.24),
    ("M2.f", METAL2, 10.0, 10.0, 0.6),
    ("M3.f", METAL3, 10.0, 10.0, 0.6),
    ("M4.f", METAL4, 10.0, 10.0, 0.6),
    ("M5.f", METAL5, 10.0, 10.0, 0.6),
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]
STEP = 0.01

# Each case moves width, run and space by one step to either side of its threshold
SIDES = [
    # case, width, run, space, flagged
    ("all inside", 1, 1, -1, True),
    ("width outside", -1, 1, -1, False),
    ("run outside", 1, -1, -1, False),
    ("space outside", 1, 1, 1, False),
]


def load_rules():
    spec = importlib.util.spec_from_file_location("rules_under_test", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_pair(path, layer, width, run, space):
    """A wide line with a narrow neighbour beside it over the given run."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    box(cell, layer, 0, 0, width, run + 2)
    box(cell, layer, width + space, 1, width + space + width / 2, 1 + run)
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("rule, layer, width, run, space", THRESHOLDS, ids=[row[0] for row in THRESHOLDS])
@pytest.mark.parametrize("case, width_side, run_side, space_side, flagged", SIDES, ids=[row[0] for row in SIDES])
def test_wide_threshold(tmp_path, rule, layer, width, run, space, case, width_side, run_side, space_side, flagged):
    rules = load_rules()
    line_width = width + width_side * STEP
    line_run = run + run_side * STEP
    line_space = space + space_side * STEP
    print(f"{rule} {case}: width {line_width:.3f} um, run {line_run:.3f} um, space {line_space:.3f} um")
    path = write_pair(tmp_path / "pair.gds", layer, line_width, line_run, line_space)
    _, shapes = rules.load(str(path), "")
    violations = rules.check_wide(shapes)
    if flagged:
        assert {found[0] for found in violations} == {rule}
        assert all(found[1] == pytest.approx(line_space, abs=1e-3) for found in violations)
        assert all(found[2] == pytest.approx(line_run, abs=1e-3) for found in violations)
    else:
        assert violations == []


@pytest.mark.parametrize("distance, inside", [(LATCHUP_LIMIT - 0.1, True), (LATCHUP_LIMIT + 0.1, False)])
def test_latchup_threshold(tmp_path, distance, inside):
    rules = load_rules()
    print(f"LU.b: far end of the N+ area {distance:.2f} um from the tie")
    _, shapes = rules.load(str(write_case(tmp_path / "latchup.gds", tie_x=distance)), "")
    outside, farthest = rules.check_latchup(shapes)
    if inside:
        assert outside == []
        assert farthest == pytest.approx(distance, abs=0.05)
    else:
        assert sum(piece.area() for piece in outside) == pytest.approx(0.1, abs=0.01)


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
