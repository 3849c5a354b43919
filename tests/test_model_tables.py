"""Noise table and model bench tests"""
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import spectra  # noqa: E402


# rawfile

def test_noise_table_reads_every_source():
    table = spectra.NoiseTable(CASES / "buffer_noise.raw")
    assert list(table.frequency) == [10, 100, 1e3, 1e4, 1e5]
    sources = table.sources()
    print(f"{len(sources)} sources of {len({device for device, _, _ in sources})} devices")
    assert len(sources) == 11
    assert ("n.xdut.x2.nr1", "body 1/f noise") in [(device, source) for device, source, _ in sources]

    # PSP lists its flicker twice under one name, and both must count
    flicker = [density for device, source, density in sources if device == "n.xdut.x0.nsg13_lv_pmos" and source == "flicker"]
    assert len(flicker) == 2


def test_split_gives_flicker_and_white():
    table = spectra.NoiseTable(CASES / "buffer_noise.raw")
    parts = table.split()
    flicker = parts[("all", "flicker")] * table.frequency
    white = parts[("all", "white")]
    assert np.allclose(flicker, 4e-11 + 6e-11 + 8e-13 + 1e-12, rtol=1e-8)
    assert np.allclose(white, 9e-16 + 4e-16 + 6.25e-16 + 1e-16 + 1e-24, rtol=1e-8)


def test_split_refuses_parts_that_do_not_add_up():
    table = spectra.NoiseTable(CASES / "buffer_noise_unbalanced.raw")
    with pytest.raises(spectra.TableError, match="add up"):
        table.split()


def test_missing_table_fails(tmp_path):
    with pytest.raises(spectra.TableError, match="missing"):
        spectra.NoiseTable(tmp_path / "absent.raw")


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("1.0000000000e+03", "1.0O00000000e+03", 1), "not a number"),
    (lambda text: text[:len(text) // 2], "numbers where"),
    (lambda text: text.replace("Values:", "Valves:"), "Values"),
    (lambda text: text.replace("No. Points: 5", "No. Points: five"), "No. Points"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "real"),
    (lambda text: text.replace("1.0000000000e+03", "nan", 1), "not finite"),
])
def test_garbled_table_fails(tmp_path, damage, message):
    path = tmp_path / "garbled.raw"
    path.write_text(damage((CASES / "buffer_noise.raw").read_text()))
    with pytest.raises(spectra.TableError, match=message):
        spectra.NoiseTable(path)


def test_table_without_its_output_fails(tmp_path):
    path = tmp_path / "renamed.raw"
    path.write_text((CASES / "buffer_noise.raw").read_text().replace("onoise_spectrum", "output_spectrum"))
    with pytest.raises(spectra.TableError, match="onoise_spectrum"):
        spectra.NoiseTable(path)


def test_sweep_point_lookup():
    table = spectra.NoiseTable(CASES / "buffer_noise.raw")
    assert table.at(1000.0) == 2
    with pytest.raises(spectra.TableError, match="no point at 2000"):
        table.at(2000.0)


# fits

def test_fits_return_the_known_coefficients():
    frequency = np.logspace(1, 3, 21)
    assert spectra.flicker_coefficient(frequency, 3e-12 / frequency, 10, 1000) == pytest.approx(3e-12)
    assert spectra.white_level(frequency, np.full(21, 5e-16), 10, 1000) == pytest.approx(5e-16)
    with pytest.raises(spectra.TableError, match="fewer than two"):
        spectra.white_level(frequency, np.full(21, 5e-16), 2000, 3000)


# netlist

def test_flat_netlist_parts():
    leaves = spectra.flatten(CASES / "buffer_flat.spice", "rota_buffer")
    groups = {path: bench.buffer_group(leaf) for path, leaf in leaves.items()}
    print(groups)
    assert groups[("x0",)] == "pair"
    assert groups[("x1",)] == "load"
    assert groups[("x2",)] == "divider"
    assert groups[("x3",)] == "other"
    assert groups[("rfloat0",)] == "other"


def test_hierarchical_netlist_parts():
    leaves = spectra.flatten(CASES / "buffer_hierarchy.spice", "rota_buffer")
    assert leaves[("xpair1", "xma")].nets == ["xpair1_pda", "xpair1_gatea", "xpair1_source", "xpair1_source"]
    groups = {".".join(path): bench.buffer_group(leaf) for path, leaf in leaves.items()}
    print(groups)
    assert groups["xpair0.xma"] == groups["xpair1.xma"] == "pair"
    assert groups["xamp.xmla"] == groups["xamp.xmlb"] == "load"
    assert groups["xamp.xrtop"] == groups["xamp.xrbottom"] == "divider"
    assert groups["xamp.xrzero"] == groups["xpair0.xmloada"] == groups["xpair0.xmtail1"] == "other"


def test_device_names_find_their_leaves():
    flat = spectra.flatten(CASES / "buffer_flat.spice", "rota_buffer")
    assert spectra.leaf_of("n.xdut.x0.nsg13_lv_pmos", "xdut", flat).path == ("x0",)
    assert spectra.leaf_of("r.xdut.rfloat0", "xdut", flat).path == ("rfloat0",)
    assert spectra.leaf_of("n.xtie0.xp1.nsg13_lv_pmos", "xdut", flat) is None
    hierarchy = spectra.flatten(CASES / "buffer_hierarchy.spice", "rota_buffer")
    assert spectra.leaf_of("n.xdut.xpair1.xma.nsg13_lv_pmos", "xdut", hierarchy).path == ("xpair1", "xma")


def test_netlist_faults_fail(tmp_path):
    with pytest.raises(spectra.TableError, match="ports"):
        spectra.flatten(CASES / "buffer_wrong_ports.spice", "rota_buffer")
    with pytest.raises(spectra.TableError, match="no subcircuit"):
        spectra.flatten(CASES / "buffer_flat.spice", "rota_core")
    with pytest.raises(spectra.TableError, match="missing"):
        spectra.flatten(tmp_path / "absent.spice", "rota_buffer")


# bench

def test_buffer_parts_of_the_case():
    table = spectra.NoiseTable(CASES / "buffer_noise.raw")
    gain, parts = bench.buffer_parts(table, CASES / "buffer_flat.spice")
    print({name: (part.flicker, part.white) for name, part in parts.items()})
    assert gain == pytest.approx(2.0)
    assert parts["pair"].flicker == pytest.approx(1e-11)
    assert parts["pair"].white == pytest.approx(2.25e-16)
    assert parts["load"].flicker == pytest.approx(1.5e-11)
    assert parts["divider"].flicker == pytest.approx(2e-13)
    assert parts["divider"].white == pytest.approx(6.25e-16 / 4)
    assert parts["other"].flicker == pytest.approx(2.5e-13)


def test_buffer_parts_need_a_pair(tmp_path):
    netlist = tmp_path / "no_pair.spice"
    netlist.write_text((CASES / "buffer_flat.spice").read_text().replace("xpair0_gatea", "vbp"))
    with pytest.raises(bench.BenchError, match="input pairs"):
        bench.buffer_parts(spectra.NoiseTable(CASES / "buffer_noise.raw"), netlist)


def test_flat_names_of_the_drawn_buffer():
    text = ".nodeset v(xbuffer.xdriver0.xd1.first)=0 v(xbuffer.fb)=0.3 v(xcore.s1)=1"
    assert bench.flat_names(text, "xbuffer") == ".nodeset v(xbuffer.xdriver0_xd1_first)=0 v(xbuffer.fb)=0.3 v(xcore.s1)=1"


def test_operating_point_must_be_printed():
    log = "operating point vref = 0.3005\noperating point ib_buf = 2.02E-06\n"
    assert bench.operating_point(log, ("vref", "ib_buf"), "ip.sp") == {"vref": 0.3005, "ib_buf": 2.02e-6}
    with pytest.raises(bench.BenchError, match="vrest"):
        bench.operating_point(log, ("vref", "vrest"), "ip.sp")


def test_bench_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model/bench.py")], capture_output=True, text=True,
                            env=environment)
    print(result.stderr)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert "density_error_db" not in result.stdout


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_bench_fails_when_ngspice_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* empty header\n")
    (tmp_path / "cells.spice").write_text((CASES / "buffer_flat.spice").read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt",
                       PDK_ROOT=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "model/bench.py")], capture_output=True, text=True,
                            env=environment)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "model:" in result.stderr
    assert "density_error_db" not in result.stdout


def test_includes_are_inlined_in_the_copy_of_rota_analog():
    print("rota_analog with its guesses inlined and named for the extracted buffer")
    analog = bench.inline_includes((ROOT / "spice/rota_analog.sp").read_text())
    assert ".include" not in analog
    assert "v(xbuffer.xpair0.source)" in analog and "v(xcore.nq2)" in analog
    assert "v(xbuffer.xpair0_source)" in bench.flat_names(analog, "xbuffer")


def test_missing_include_fails(monkeypatch, tmp_path):
    print("an include of a missing project file")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.inline_includes("* deck\n.include $ROOT/spice/absent.sp\n")
