"""Tests of the simulation netlist of a drawn cell"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import simulation_netlist  # noqa: E402

EXTRACTION = """* rota_core, extracted by Magic
.subckt rota_core VDD VSS PG VA VB VREF VREST IB_AMP IB_BUF
X0 VA VA VSS VSS npn13g2 nx=1
X1 nq2 nq2 VSS VSS npn13g2 nx=1
X2 VSS VSS VSS VSS npn13g2 nx=1
X3 net_1 VSS VSS rppd l=5.275u w=1u
Cw0 VA VSS 1.5e-15
Cw1 VA net_body 2e-17
Cw2 net_body VSS 8e-16
Cw3 net_body net_other 3e-17
Cw4 net_other VSS 8e-16
Rfloat0 net_body 0 1e15
Rfloat1 net_other 0 1e15
.ends rota_core
"""


def test_dummies_dropped_and_selft_set():
    netlist, dropped, kept, floating, merged, _ = simulation_netlist.simulation_netlist(EXTRACTION)
    print(netlist)
    assert (dropped, kept) == (1, 2)
    assert "X0 VA VA VSS VSS npn13g2 nx=1 selft=0" in netlist
    assert "X1 nq2 nq2 VSS VSS npn13g2 nx=1 selft=0" in netlist
    assert "X2 " not in netlist
    assert "X3 net_1 VSS VSS rppd l=5.275u w=1u\n" in netlist and "Cw0 VA VSS 1.5e-15" in netlist


def test_floating_bodies_merged_into_vss():
    netlist, _, _, floating, merged, _ = simulation_netlist.simulation_netlist(EXTRACTION)
    assert (floating, merged) == (2, 4)
    assert "Cw1 VA VSS 2e-17" in netlist
    assert "Cw2 " not in netlist and "Cw3 " not in netlist and "Cw4 " not in netlist
    assert "Rfloat" not in netlist and "net_body" not in netlist


def test_floating_bodies_kept_on_request():
    netlist, _, kept, floating, merged, _ = simulation_netlist.simulation_netlist(EXTRACTION, merge=False)
    assert (kept, floating, merged) == (2, 0, 0)
    assert "Cw2 net_body VSS 8e-16" in netlist and "Cw3 net_body net_other 3e-17" in netlist
    assert "Rfloat0 net_body 0 1e15" in netlist and "Rfloat1 net_other 0 1e15" in netlist


def test_cell_without_hbt_passes_through():
    text = EXTRACTION.replace("npn13g2", "pnpmpa")
    netlist, dropped, kept, _, _, _ = simulation_netlist.simulation_netlist(text)
    assert (dropped, kept) == (0, 0) and "selft" not in netlist


FINGERS = """.subckt rota_core_amp VDD VSS INP INN OUT IB
X0 ndiode INN tail VSS sg13_lv_nmos ad=2.5p pd=11u as=1.25p ps=5.5u w=5u l=4u pre_layout=0
X1 tail INN ndiode VSS sg13_lv_nmos ad=1.25p pd=5.5u as=2.5p ps=11u w=5u l=4u pre_layout=0
X2 x INP tail VSS sg13_lv_nmos ad=2.5p pd=11u as=1.25p ps=5.5u w=5u l=4u pre_layout=0
X3 tail tail tail VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=4u pre_layout=0
X4 tail tail tail VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=4u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=4u pre_layout=0
X6 x INP tail VSS sg13_lv_nmos ad=2.5p pd=11u as=1.25p ps=5.5u w=5u l=2u pre_layout=0
Cw0 x VSS 1e-15
.ends rota_core_amp
"""


def test_parallel_fingers_merged_by_nets_in_either_order():
    netlist, _, _, _, _, (fingers, devices) = simulation_netlist.simulation_netlist(FINGERS)
    print(netlist)
    assert (fingers, devices) == (6, 4)
    assert "ndiode INN tail VSS sg13_lv_nmos ad=5e-12 pd=2.2e-05 as=2.5e-12 ps=1.1e-05 w=1e-05 l=4u ng=2" in netlist
    assert "tail tail tail VSS sg13_lv_nmos ad=2e-12 pd=8e-06 as=2e-12 ps=8e-06 w=1e-05 l=4u ng=2" in netlist
    assert netlist.count(" x INP tail VSS ") == 2 and "VSS VSS VSS VSS" not in netlist
    assert "Cw0 x VSS 1e-15" in netlist


def test_refuses_a_finger_with_an_unknown_parameter():
    with pytest.raises(ValueError, match="cannot merge"):
        simulation_netlist.simulation_netlist(FINGERS.replace("l=2u pre_layout=0", "l=2u pre_layout=0 m=2"))


def test_refuses_an_extraction_that_sets_selft():
    with pytest.raises(ValueError, match="already sets selft"):
        simulation_netlist.simulation_netlist(EXTRACTION.replace("X0 VA VA VSS VSS npn13g2 nx=1",
                                                           "X0 VA VA VSS VSS npn13g2 nx=1 selft=1"))


def test_command_fails_on_a_missing_or_foreign_netlist(tmp_path):
    script = ROOT / "layout" / "simulation_netlist.py"
    missing = subprocess.run([sys.executable, str(script), "rota_core", str(tmp_path / "none.spice"),
                              str(tmp_path / "out")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    foreign = tmp_path / "foreign.spice"
    foreign.write_text(EXTRACTION.replace("rota_core", "rota_buffer"))
    result = subprocess.run([sys.executable, str(script), "rota_core", str(foreign), str(tmp_path / "out")],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0 and "no rota_core subcircuit" in result.stderr
    assert not (tmp_path / "out").exists()
