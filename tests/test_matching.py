"""Tests of the core matching script"""

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "matching.py"
TOLERANCE = 0.1

ACTIV, METAL1, METAL2, METAL3, METAL4 = (1, 0), (8, 0), (10, 0), (30, 0), (50, 0)
VIA1, VIA2, VIA3 = (19, 0), (29, 0), (49, 0)
PIN, TEXT = 2, 25
VIA = 0.19

# HBT array, top row first
# Q1 on VA (A), Q2 on NQ2 (B), dummy on VSS (D), collector left open (F), base apart from the collector (O)
HBT_PITCH = (6.3, 6.7)
HBT_ROWS = [
    "DDDDDDDDDDD",
    "DBBBBBBBBBD",
    "DBBBBBBBBBD",
    "DBBABABABBD",
    "DBBBBBBBBBD",
    "DBBABABABBD",
    "DBBBBBBBBBD",
    "DBBABABABBD",
    "DBBBBBBBBBD",
    "DBBBBBBBBBD",
    "DDDDDDDDDDD",
]
HBT_TRACKS = {"A": 2.0, "B": 2.6, "D": -2.0}

# PG array, top row first, drains on VA (A), VB (B), NREF (R) or left open (F)
# Each column holds one unit of each group, and each group has as many units in the top row as in the bottom row.
SOURCE_PITCH = (8.0, 14.0)
SOURCE_ROWS = ["AAABBABBRRR", "RRRRRBAAABB", "BBBAARRRBAA"]
SOURCE_BASE = 80.0
SOURCE_TRACKS = {"A": 11.5, "B": 12.1, "R": 12.7}

# Metal4 spines at the left, one for each net
SPINES = {"VA": -8.0, "NQ2": -9.0, "VSS": -10.0, "VB": -11.0, "NREF": -12.0}
HBT_NETS = {"A": "VA", "B": "NQ2", "D": "VSS"}
SOURCE_NETS = {"A": "VA", "B": "VB", "R": "NREF"}
LABELS = ["VA", "VSS", "VB"]


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y):
    box(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def hbt_cell(library):
    """Stand-in for npn13G2, its strips in a mirrored sub-cell as in the kit."""
    base = library.new_cell("npn13G2_base")
    box(base, METAL1, -0.925, -1.26, 0.925, -1.02)
    box(base, METAL1, -0.975, 1.01, 0.975, 1.25)
    box(base, METAL1, -0.35, -0.77, 0.35, 0.77)
    box(base, METAL2, -0.925, -0.77, 0.925, 0.77)
    for y in (-0.4, 0.4):
        via(base, VIA1, 0.0, y)
    cell = library.new_cell("npn13G2")
    box(cell, ACTIV, -3.15, -3.13, 3.15, 3.58)
    cell.add(gdstk.Reference(base, x_reflection=True))
    return cell


def source_cell(library):
    """Stand-in for rota_core_source, a narrow tap box drawn ahead of the device box."""
    cell = library.new_cell("rota_core_source")
    box(cell, ACTIV, 6.6, 0.0, 7.0, 10.8)
    box(cell, ACTIV, 1.0, 0.0, 6.0, 10.8)
    for x in (1.25, 3.5, 5.75):
        box(cell, METAL1, x - 0.2, 0.2, x + 0.2, 10.6)
    return cell


def grid(rows, pitch, base=0.0):
    for row, text in enumerate(rows):
        for column, kind in enumerate(text):
            yield kind, (column * pitch[0], base + (len(rows) - 1 - row) * pitch[1])


def spine(cell, net, y0, y1):
    x = SPINES[net]
    box(cell, METAL4, x - 0.1, y0, x + 0.1, y1)


def track(cell, net, y, x1):
    x = SPINES[net]
    box(cell, METAL3, x - 0.5, y - 0.1, x1, y + 0.1)
    via(cell, VIA3, x, y)


def hbt_unit(top, cell, kind, x, y):
    top.add(gdstk.Reference(cell, (x, y)))

    # join base and collector, or leave them apart
    if kind != "O":
        box(top, METAL1, x + 0.9, y - 1.26, x + 1.2, y + 1.25)

    # lead the emitter down to VSS, and the base too for a dummy
    box(top, METAL2, x - 0.1, y - 0.7, x + 0.1, y - 2.1)
    via(top, VIA2, x, y - 2.0)
    if kind == "D":
        via(top, VIA1, x, y - 1.13)

    # lead the collector up to its net
    if kind in "ABO":
        level = HBT_TRACKS["B" if kind == "O" else kind]
        box(top, METAL2, x + 0.5, y + 1.05, x + 0.7, y + level + 0.1)
        via(top, VIA1, x + 0.6, y + 1.13)
        via(top, VIA2, x + 0.6, y + level)


def source_unit(top, cell, kind, x, y):
    top.add(gdstk.Reference(cell, (x, y)))
    if kind in SOURCE_TRACKS:
        box(top, METAL2, x + 3.4, y + 10.3, x + 3.6, y + SOURCE_TRACKS[kind] + 0.1)
        via(top, VIA1, x + 3.5, y + 10.4)
        via(top, VIA2, x + 3.5, y + SOURCE_TRACKS[kind])


def build(hbt_rows=HBT_ROWS, source_rows=SOURCE_ROWS, kit_cell=None, labels=LABELS):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    if kit_cell is None:
        npn = hbt_cell(library)
    else:
        npn = kit_cell
        library.add(kit_cell, *kit_cell.dependencies(True))
    source = source_cell(library)
    top = library.new_cell("rota_core")

    # place the HBT units on their row tracks
    right = len(hbt_rows[0]) * HBT_PITCH[0]
    for kind, (x, y) in grid(hbt_rows, HBT_PITCH):
        hbt_unit(top, npn, kind, x, y)
    for _, (_, y) in grid([row[0] for row in hbt_rows], HBT_PITCH):
        for kind, offset in HBT_TRACKS.items():
            track(top, HBT_NETS[kind], y + offset, right)

    # place the source units above them
    right = len(source_rows[0]) * SOURCE_PITCH[0]
    for kind, (x, y) in grid(source_rows, SOURCE_PITCH, SOURCE_BASE):
        source_unit(top, source, kind, x, y)
    for _, (_, y) in grid([row[0] for row in source_rows], SOURCE_PITCH, SOURCE_BASE):
        for kind, offset in SOURCE_TRACKS.items():
            track(top, SOURCE_NETS[kind], y + offset, right)

    # join the tracks of each net and label the ports
    hbt_top = (len(hbt_rows) - 1) * HBT_PITCH[1] + 3.0
    source_top = SOURCE_BASE + len(source_rows) * SOURCE_PITCH[1]
    spine(top, "VA", -3.0, source_top)
    spine(top, "NQ2", -3.0, hbt_top)
    spine(top, "VSS", -3.0, hbt_top)
    spine(top, "VB", SOURCE_BASE, source_top)
    spine(top, "NREF", SOURCE_BASE, source_top)
    for net in labels:
        x, y = SPINES[net], SOURCE_BASE + 5.0 if net == "VB" else 0.5
        box(top, (METAL4[0], PIN), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        top.add(gdstk.Label(net, (x, y), layer=METAL4[0], texttype=TEXT))
    return library, top


def write(path, library):
    library.write_gds(str(path))
    return path


def changed(rows, *edits):
    """Rows with single units replaced, each edit a (row, column, kind)."""
    rows = [list(text) for text in rows]
    for row, column, kind in edits:
        rows[row][column] = kind
    return ["".join(text) for text in rows]


def swapped(rows, first, second):
    return changed(rows, (*first, rows[second[0]][second[1]]), (*second, rows[first[0]][first[1]]))


def centroid(rows, kind, pitch):
    points = [point for found, point in grid(rows, pitch) if found == kind]
    return len(points), (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=120)
    print(result.stdout)
    return result


def figure(result, name):
    return float(re.search(rf"^{name} = (\S+)$", result.stdout, re.MULTILINE).group(1))


def group(result, title):
    """Unit count and centroid of a group as the script prints them."""
    match = re.search(rf"^{re.escape(title)}: (\d+) units, centroid \((\S+), (\S+)\) um$", result.stdout, re.MULTILINE)
    assert match, f"no line for {title}"
    return int(match.group(1)), (float(match.group(2)), float(match.group(3)))


def test_common_centroid_passes(tmp_path):
    print("exact common centroids in both arrays")
    result = run(write(tmp_path / "core.gds", build()[0]))
    assert result.returncode == 0
    assert figure(result, "q1_q2_centroid_um") == 0.0
    assert figure(result, "pg_centroid_spread_um") == 0.0
    assert "npn13G2: 121 units, 40 dummies on VSS" in result.stdout
    assert group(result, "Q1 on VA")[0] == 9
    assert group(result, "Q2 on unlabelled")[0] == 72
    assert [group(result, f"PG drain on {net}")[0] for net in ("VA", "VB", "unlabelled")] == [11, 11, 11]
    assert "PASS" in result.stdout


# Q1 unit swapped with its Q2 neighbour, outward on the left and on the right
@pytest.mark.parametrize("case, first, second", [
    ("Q1 left of Q2", (5, 3), (5, 2)),
    ("Q1 right of Q2", (5, 7), (5, 8)),
], ids=["Q1 left of Q2", "Q1 right of Q2"])
def test_q1_off_centre_fails(tmp_path, case, first, second):
    rows = swapped(HBT_ROWS, first, second)
    _, q1 = centroid(rows, "A", HBT_PITCH)
    _, q2 = centroid(rows, "B", HBT_PITCH)
    expected = math.dist(q1, q2)
    print(f"{case}: expected distance {expected:.4f} um")
    result = run(write(tmp_path / "core.gds", build(hbt_rows=rows)[0]))
    assert result.returncode == 1
    assert figure(result, "q1_q2_centroid_um") == pytest.approx(expected, abs=1e-3)
    assert expected == pytest.approx(HBT_PITCH[0] * (1 / 9 + 1 / 72))
    found_q1 = group(result, "Q1 on VA")[1]
    found_q2 = group(result, "Q2 on unlabelled")[1]
    assert (found_q1[0] < found_q2[0]) == (q1[0] < q2[0])
    assert "FAIL q1_q2_centroid_um" in result.stdout


# VA unit swapped with a neighbour in each direction
@pytest.mark.parametrize("case, first, second", [
    ("VA right", (0, 2), (0, 3)),
    ("VA left", (0, 5), (0, 4)),
    ("VA down", (0, 0), (1, 0)),
    ("VA up", (2, 3), (1, 3)),
], ids=["VA right", "VA left", "VA down", "VA up"])
def test_pg_off_centre_fails(tmp_path, case, first, second):
    rows = swapped(SOURCE_ROWS, first, second)
    centres = {kind: centroid(rows, kind, SOURCE_PITCH)[1] for kind in "ABR"}
    expected = max(math.dist(centres[a], centres[b]) for a, b in ("AB", "AR", "BR"))
    print(f"{case}: expected spread {expected:.4f} um")
    result = run(write(tmp_path / "core.gds", build(source_rows=rows)[0]))
    assert result.returncode == 1
    assert figure(result, "pg_centroid_spread_um") == pytest.approx(expected, abs=1e-3)
    assert figure(result, "q1_q2_centroid_um") == 0.0
    moved = group(result, "PG drain on VA")[1]
    others = [group(result, f"PG drain on {net}")[1] for net in ("VB", "unlabelled")]
    mean = [sum(point[axis] for point in others) / 2 for axis in (0, 1)]
    direction = {"right": (1, 0), "left": (-1, 0), "up": (0, 1), "down": (0, -1)}[case.split()[1]]
    assert sum((moved[axis] - mean[axis]) * direction[axis] for axis in (0, 1)) > TOLERANCE
    assert "FAIL pg_centroid_spread_um" in result.stdout


def test_wrong_net_counts_where_wired(tmp_path):
    print("one Q2 unit wired to VA and one VB source wired to NREF")
    hbt_rows = changed(HBT_ROWS, (1, 1, "A"))
    source_rows = changed(SOURCE_ROWS, (2, 0, "R"))
    result = run(write(tmp_path / "core.gds", build(hbt_rows, source_rows)[0]))
    assert group(result, "Q1 on VA") == (10, pytest.approx(centroid(hbt_rows, "A", HBT_PITCH)[1], abs=1e-3))
    assert group(result, "Q2 on unlabelled")[0] == 71
    assert group(result, "PG drain on VB")[0] == 10
    assert group(result, "PG drain on unlabelled")[0] == 12
    assert result.returncode == 1


# layouts whose groups are not as drawn by convention
@pytest.mark.parametrize("case, hbt_edits, source_edits, labels, message", [
    ("no Q1 unit", [(row, column, "B") for row in (3, 5, 7) for column in (3, 5, 7)], [], LABELS,
     "expected two diode nets with one on VA, found 1"),
    ("third diode net", [(1, 1, "F")], [], LABELS, "expected two diode nets with one on VA, found 3"),
    ("base apart from collector", [(1, 1, "O")], [], LABELS, "base on unlabelled"),
    ("fourth drain net", [], [(0, 0, "F")], LABELS, "expected three drain nets with VA and VB among them, found 4"),
    ("no VB label", [], [], ["VA", "VSS"], "no VB label"),
], ids=["no Q1 unit", "third diode net", "base apart from collector", "fourth drain net", "no VB label"])
def test_unexpected_groups_fail(tmp_path, case, hbt_edits, source_edits, labels, message):
    print(case)
    library, _ = build(changed(HBT_ROWS, *hbt_edits), changed(SOURCE_ROWS, *source_edits), labels=labels)
    result = run(write(tmp_path / "core.gds", library))
    assert result.returncode == 2
    assert message in result.stdout
    assert "PASS" not in result.stdout


def test_label_off_metal_fails(tmp_path):
    library, top = build()
    top.add(gdstk.Label("VREF", (-50.0, -50.0), layer=METAL4[0], texttype=TEXT))
    result = run(write(tmp_path / "core.gds", library))
    assert result.returncode == 2
    assert "label VREF at (-50.000, -50.000) lies on no Metal4 shape" in result.stdout


def test_shorted_ports_fail(tmp_path):
    library, top = build()
    box(top, METAL4, SPINES["VSS"] - 0.1, 0.0, SPINES["VA"] + 0.1, 0.2)
    result = run(write(tmp_path / "core.gds", library))
    assert result.returncode == 2
    assert "ports VA, VSS are joined" in result.stdout


def test_polygon_fails(tmp_path):
    library, top = build()
    top.add(gdstk.Polygon([(0, 0), (2, 0), (2, 1), (1, 1), (1, 2), (0, 2)], layer=METAL3[0]))
    result = run(write(tmp_path / "core.gds", library))
    assert result.returncode == 2
    assert "Metal3 shape at (0.000, 0.000) is not a rectangle" in result.stdout


def test_missing_top_cell_fails(tmp_path):
    library, top = build()
    top.name = "rota_core_old"
    result = run(write(tmp_path / "core.gds", library))
    assert result.returncode == 2
    assert "no top cell rota_core" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "ERROR cannot read" in result.stdout


@pytest.mark.parametrize("keep", [0.5, 0.99])
def test_truncated_gds_fails(tmp_path, keep):
    data = write(tmp_path / "core.gds", build()[0]).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:int(len(data) * keep)])
    print(f"kept {path.stat().st_size} of {len(data)} bytes")
    result = run(path)
    assert result.returncode == 2
    assert "ERROR cannot read" in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run(path)
    assert result.returncode == 2
    assert "ERROR" in result.stdout


def load_matching():
    spec = importlib.util.spec_from_file_location("matching_under_test", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# drain of a turned or mirrored source unit, against the flattened box
@pytest.mark.parametrize("rotation, mirrored", [(0, False), (90, False), (180, True), (270, True)])
def test_source_transform(rotation, mirrored):
    matching = load_matching()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = source_cell(library)
    reference = gdstk.Reference(cell, (20.0, -7.5), rotation=math.radians(rotation), x_reflection=mirrored)
    widest = max(cell.get_polygons(layer=ACTIV[0], datatype=ACTIV[1]), key=lambda polygon: polygon.area())
    (x0, y0), (x1, y1) = max(reference.get_polygons(layer=ACTIV[0], datatype=ACTIV[1]),
                             key=lambda polygon: polygon.area()).bounding_box()
    position = matching.drain_position(reference, widest)
    print(f"rotation {rotation}, mirrored {mirrored}: drain at ({position[0]:.3f}, {position[1]:.3f})")
    assert position == pytest.approx(((x0 + x1) / 2, (y0 + y1) / 2), abs=1e-6)


def test_kit_cell_passes(tmp_path):
    if "PDK_ROOT" not in os.environ:
        pytest.skip("PDK_ROOT is not set, so the kit's npn13G2 cannot be read")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"
    assert kit.is_file(), f"PDK_ROOT is set but {kit} is missing"
    cell = next(cell for cell in gdstk.read_gds(str(kit)).cells if cell.name == "npn13G2")

    # hold every metal and via shape of the kit cell to a rectangle
    for layer in (8, 10, 19):
        for polygon in cell.get_polygons(layer=layer, datatype=0):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            assert polygon.area() == pytest.approx((x1 - x0) * (y1 - y0))

    print(f"exact common centroids with npn13G2 from {kit}")
    result = run(write(tmp_path / "core.gds", build(kit_cell=cell)[0]))
    assert result.returncode == 0
    assert figure(result, "q1_q2_centroid_um") == 0.0
    assert "npn13G2: 121 units, 40 dummies on VSS" in result.stdout
