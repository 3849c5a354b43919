"""Tests of the pair wiring script"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "wiring.py"
BALANCED = ROOT / "tests" / "cases" / "wiring" / "balanced.spice"


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    print(result.stdout)
    return result


def variant(tmp_path, old, new):
    """The balanced case with one line replaced."""
    text = BALANCED.read_text()
    assert old in text
    path = tmp_path / "case.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def test_balanced_passes():
    result = run(BALANCED)
    assert result.returncode == 0
    assert "PASS every class within 5%" in result.stdout


def test_coupling_counts_on_both_nets():
    result = run(BALANCED)
    gate_a = next(line for line in result.stdout.splitlines() if line.startswith("gate A"))
    source = next(line for line in result.stdout.splitlines() if line.startswith("source"))
    assert "30.00" in gate_a and "41.00" in source


# spread of one class just inside and just outside 5%
@pytest.mark.parametrize("value, code", [("16.78f", 0), ("16.82f", 1)])
def test_spread_threshold(tmp_path, value, code):
    result = run(variant(tmp_path, "C19 xpair3_pda VSS 16.0f", f"C19 xpair3_pda VSS {value}"))
    assert result.returncode == code
    if code:
        assert "drain A" in result.stdout and "above 5%" in result.stdout


def test_smaller_net_fails_too(tmp_path):
    result = run(variant(tmp_path, "C9 xpair1_source VSS 40.0f", "C9 xpair1_source VSS 37.0f"))
    assert result.returncode == 1


def test_missing_net_is_an_error(tmp_path):
    result = run(variant(tmp_path, "C26 gl2 VSS 2.5e-14", ""))
    assert result.returncode == 2
    assert "no wiring on gl2" in result.stdout


def test_unreadable_line_is_an_error(tmp_path):
    result = run(variant(tmp_path, "C31 gd3 VSS 25f", "C31 gd3 VSS twentyfive"))
    assert result.returncode == 2


def test_unknown_element_is_an_error(tmp_path):
    result = run(variant(tmp_path, "C31 gd3 VSS 25f", "? gd3 VSS 25f"))
    assert result.returncode == 2


def test_missing_file_is_an_error(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode == 2


def test_netlist_without_capacitors_is_an_error(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt rota_buffer VDD VSS\nM0 a b c d sg13_lv_pmos w=1u l=1u\n.ends\n")
    assert run(path).returncode == 2
