"""Tests of the series resistor units of the schematics"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "spice"))

import units  # noqa: E402

SCHEMATIC = """* test
xra_1 A ra_1 VSS rppd w=1u l=5u
xra_2 ra_1 B VSS rppd w=1u l=5u
xm1 B G VSS VSS sg13_lv_nmos w=1u l=1u
"""


def test_committed_schematics_match_their_table():
    result = subprocess.run([sys.executable, str(ROOT / "spice" / "units.py"), "--check"], capture_output=True,
                            text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0


def test_rewrite_follows_a_new_count_in_place():
    text = units.rewrite(SCHEMATIC, [("case.sp", "ra", "A", "B", 3, 5, 1, "ra")])
    print(text)
    assert text.splitlines() == ["* test", "xra_1 A ra_1 VSS rppd w=1u l=5u", "xra_2 ra_1 ra_2 VSS rppd w=1u l=5u",
                                 "xra_3 ra_2 B VSS rppd w=1u l=5u", "xm1 B G VSS VSS sg13_lv_nmos w=1u l=1u"]


def test_rewrite_refuses_a_string_that_is_not_there():
    try:
        units.rewrite(SCHEMATIC, [("case.sp", "rb", "A", "B", 2, 5, 1, "rb")])
    except ValueError as error:
        assert "xrb" in str(error)
    else:
        raise AssertionError("a missing string was accepted")
