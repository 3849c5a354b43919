"""rota_core layout"""

import os
import random
import re
import sys
from pathlib import Path

import gdstk

from rota_buffer import (CONT, METAL1, METAL2, METAL3, METAL4, METAL5, PIN_PURPOSE, TEXT_PURPOSE, TRACK_SPACE,
                         TRACK_WIDTH, VIA1, VIA2, VIA3, VIA4, VIA_SIZE, Part, cmim, extent, gap, mos_strip, pack_tracks, rect,
                         rppd, snap, via_box)
from rota_buffer import place as buffer_place

SCHEMATIC = Path(__file__).resolve().parents[1] / "spice" / "rota_core.sp"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
TOP = "rota_core"
PORTS = ["VDD", "VSS", "PG", "VA", "VB", "VREF", "VREST", "IB_AMP", "IB_BUF"]

# HBT array
# The kit's npn13G2 cells abut on their substrate rings, which then form one grid of ties.
NPN = "npn13G2"
NPN_PITCH = (6.3, 6.71)
ARRAY = 9
BASE_Y = -1.13
COLLECTOR_Y = 1.14
DIODE_X = -0.6
EMITTER_X = 0.6
RING_Y = -2.88
LINE_Y = {"VSS": RING_Y, "q2": 1.75, "q1": 2.55}
LINE_WIDTH = {"VSS": 0.2, "q2": 0.45, "q1": 0.45}
JOIN_WIDTH = 1.0
JOIN_X = {"VSS": -1.6, "q2": 0.0, "q1": 1.6}

# Q1 units in the 9 by 9 array, symmetric about both axes so that Q1 and Q2 share one centroid
Q1_SITES = [(4, 4), (2, 2), (6, 6), (2, 6), (6, 2), (4, 1), (4, 7), (1, 4), (7, 4)]

# PG source units
SOURCE_CELL = "rota_core_source"
SOURCE_FINGERS = 2
PG_SOURCES = ["xm1", "xm2", "xm3"]

# One unit of each source in every column, so that their centroids share a column, and each as
# often in the top row as in the bottom row. With 11 columns no mirror-symmetric grid does that,
# so the columns take their top and bottom sources round the cycles 1-2-3 and 1-2.
SOURCE_GRID = ["12312231321", "31231323213", "23123112132"]

# Resistor rows, by the instance prefix of each series string
CORE_STRINGS = ["xr2a", "xr2b", "xr1", "xr3", "xr4"]
REST_STRINGS = ["xr3r", "xr4r"]
DEGENERATION_STRINGS = ["xrs1", "xrs2", "xrs3", "xrs4", "xrs5", "xrs6"]

# Wide lines for the ratio resistors and the diode nets
# Each string of the core row is linked across the whole row, about 370 um, whatever its unit
# count. On 0.2 um of Metal3 that is about 165 ohm, 1.3% of R1, which moved the box coefficient
# by tens of ppm/C in a schematic trial.
CORE_ROW = 2
WIDE_TRACK = 1.5
WIDE_NETS = ["VA", "VB", "NQ2", "NREF", "VREF"]

ROW_GAP = 0.8
UNIT_GAP = 0.4          # between resistor units, whose heads keep 0.4 um of Metal1 apart
SPINE_PITCH = 0.7
SPINE_WIDTH = 0.3
SPINE_SPACE = SPINE_PITCH - SPINE_WIDTH
VIA_PITCH = 0.42


# Schematic
def read_schematic(path=SCHEMATIC, top=TOP):
    """Devices of one subcircuit as (name, nets, model, parameters)."""
    devices, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == top:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices.append({"name": words[0].lower(), "nets": plain[:-1], "model": plain[-1],
                            "params": {key.lower(): value for key, value in parameters.items()}})
    if not devices:
        raise ValueError(f"{path}: no devices in subcircuit {top}")
    return devices


def size(value):
    return float(re.sub(r"u$", "", value))


def strings(devices, prefix):
    """The units of one series resistor, in schematic order."""
    units = [d for d in devices if re.fullmatch(rf"{prefix}_\d+", d["name"])]
    if not units:
        raise ValueError(f"no units of {prefix} in the schematic")
    return units


def resistor(device):
    return {"name": device["name"], "kind": "rppd", "a": device["nets"][0], "b": device["nets"][1],
            "w": size(device["params"]["w"]), "l": size(device["params"]["l"])}


def capacitor(device):
    return cmim({"name": device["name"], "top": device["nets"][0], "bottom": device["nets"][1],
                 "w": size(device["params"]["w"]), "l": size(device["params"]["l"])})


def dummy_resistor(template, name):
    return {**template, "name": name, "a": "VSS", "b": "VSS"}


# Interdigitation
def interleave(counts):
    """An order of the units whose every string has its centroid on the row's centre.

    The units are first spread evenly, then pairs are swapped until each string's first moment
    about the centre is zero. A row of even length with a string of odd count cannot balance,
    so it gets a dummy in its middle."""
    total = sum(counts.values())
    if total % 2 == 0 and any(count % 2 for count in counts.values()):
        counts = {**counts, "dummy": 1}
        total += 1
    names = sorted(counts)
    ideal = sorted(((index + 0.5) * total / count, name) for name, count in counts.items()
                   for index in range(count))
    order = [name for _, name in ideal]
    centre = (total - 1) / 2

    def moments():
        result = {name: 0.0 for name in counts}
        for position, name in enumerate(order):
            result[name] += position - centre
        return result

    # Swap nearby units, taking a swap that leaves the error unchanged too so that the search
    # walks off a plateau. The generator is seeded, so the order is the same on every run.
    chooser = random.Random(1)
    moment = moments()
    error = sum(abs(value) for value in moment.values())
    for _ in range(200000):
        if error < 1e-9:
            return order
        left = chooser.randrange(total - 1)
        right = min(total - 1, left + chooser.randint(1, 3))
        a, b = order[left], order[right]
        if a == b:
            continue
        reach = right - left
        after = error - abs(moment[a]) - abs(moment[b]) + abs(moment[a] + reach) + abs(moment[b] - reach)
        if after <= error + 1e-9:
            order[left], order[right] = b, a
            moment[a] += reach
            moment[b] -= reach
            error = after
    raise RuntimeError(f"no balanced order for {counts}")


def source_grid(count):
    """Rows of the three PG sources from the top, checked for one shared centroid."""
    grid = [[PG_SOURCES[int(digit) - 1] for digit in row] for row in SOURCE_GRID]
    if any(len(row) != count for row in grid):
        raise ValueError(f"the source grid has {len(grid[0])} columns, the schematic {count} units a source")
    for source in PG_SOURCES:
        columns = [sum(row[c] == source for row in grid) for c in range(count)]
        if columns != [1] * count or grid[0].count(source) != grid[2].count(source):
            raise ValueError(f"{source} is not balanced in the source grid")
    return grid


# HBT array
class Block(Part):
    """A placed piece that holds references to other cells besides its own shapes."""

    def __init__(self, name, kind=""):
        super().__init__(name, kind)
        self.references = []

    def reference(self, cell, x, y, box):
        self.references.append((cell, snap(x), snap(y)))
        self.box((0, 0), x + box[0], y + box[1], x + box[2], y + box[3])

    def bbox(self):
        shapes = [s for s in self.shapes]
        return (min(s[1] for s in shapes), min(s[2] for s in shapes),
                max(s[3] for s in shapes), max(s[4] for s in shapes))


def part_via(part, layer, x, y):
    part.box(layer, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)


def stack(part, x, y, first, last):
    """Vias from one metal up to another at one point, with flat pads on the way.

    The pads are 0.27 um tall, because the base and collector strips of the kit's cell lie
    0.24 um from its emitter on Metal2."""
    layers = [(VIA1, METAL2), (VIA2, METAL3), (VIA3, METAL4), (VIA4, METAL5)]
    for via, metal in layers[first - 1:last - 1]:
        part_via(part, via, x, y)
        part.box(metal, x - 0.3, y - 0.135, x + 0.3, y + 0.135)


def hbt_unit(part, x, y, line, npn_box):
    """One kit npn13G2 unit, base and collector taken to the Metal4 line at height line and the
    emitter and the substrate ring to the VSS line."""
    part.reference(NPN, x, y, npn_box)

    # join base and collector, and take them to the line of their net
    stack(part, x + DIODE_X, y + BASE_Y, 1, 3)
    stack(part, x + DIODE_X, y + COLLECTOR_Y, 1, 3)
    low, high = sorted((y + BASE_Y, y + line))
    part.box(METAL3, x + DIODE_X - 0.1, low - 0.2, x + DIODE_X + 0.1, max(high, y + COLLECTOR_Y) + 0.2)
    part_via(part, VIA3, x + DIODE_X, y + line)

    # take the emitter down to the VSS line
    stack(part, x + EMITTER_X, y, 2, 3)
    part.box(METAL3, x + EMITTER_X - 0.1, y + RING_Y - 0.2, x + EMITTER_X + 0.1, y + 0.2)
    part_via(part, VIA3, x + EMITTER_X, y + RING_Y)

    # tie the substrate ring under the VSS line
    for tie in (-2.0, 2.0):
        part.box(CONT, x + tie - 0.08, y + RING_Y - 0.08, x + tie + 0.08, y + RING_Y + 0.08)
        stack(part, x + tie, y + RING_Y, 1, 4)


def hbt_array(q1, q2, npn_box):
    """The 9 by 9 array of Q1 and Q2 units with a ring of dummies, wired inside on Metal3 to Metal5."""
    part = Block("hbt", "hbt")
    size_ = ARRAY + 2
    pitch_x, pitch_y = NPN_PITCH
    q1_sites = {(column + 1, row + 1) for column, row in Q1_SITES}
    if len(q1_sites) != len(q1) or len(q2) != ARRAY * ARRAY - len(q1):
        raise ValueError(f"the array holds {len(q1_sites)} and {ARRAY * ARRAY - len(q1_sites)} units, "
                         f"the schematic {len(q1)} and {len(q2)}")
    left = -pitch_x * (size_ - 1) / 2
    bottom = -pitch_y * (size_ - 1) / 2
    right = -left
    nets = {"q1": q1[0]["nets"][0], "q2": q2[0]["nets"][0], "VSS": "VSS"}
    for row in range(size_):
        y = bottom + row * pitch_y
        for column in range(size_):
            x = left + column * pitch_x
            inner = 0 < row < size_ - 1 and 0 < column < size_ - 1
            net = ("q1" if (column, row) in q1_sites else "q2") if inner else "VSS"
            hbt_unit(part, x, y, LINE_Y[net], npn_box)
        part.box(METAL1, left - 3.15, y + RING_Y - 0.13, right + 3.15, y + RING_Y + 0.13)
        for key, line in LINE_Y.items():
            half = LINE_WIDTH[key] / 2
            part.box(METAL4, left - 3.15, y + line - half, right + 3.15, y + line + half)

    # join the rows on Metal5 over the dummy columns and bring each net out at the top
    top = bottom + (size_ - 1) * pitch_y + 3.58
    # The diode nets join on wide lines, because their wire resistance adds to the
    # difference of VBE that R1 sees.
    half = JOIN_WIDTH / 2
    for key, offset in JOIN_X.items():
        x = left + offset
        rows = [bottom + row * pitch_y + LINE_Y[key] for row in range(size_)]
        part.box(METAL5, x - half, min(rows) - 0.3, x + half, top + 1.4)
        for y in rows:
            for dx in (-VIA_PITCH / 2, VIA_PITCH / 2):
                part_via(part, VIA4, x + dx, y)
        for dx in (-VIA_PITCH / 2, VIA_PITCH / 2):
            part_via(part, VIA4, x + dx, top + 1.0)
        part.box(METAL4, x - half, top + 0.6, x + half, top + 1.4)
        part.pin(nets[key], x, top + 0.6, "m4")
    return part


# Rows
def resistor_row(devices, prefixes):
    units = {prefix: [resistor(d) for d in strings(devices, prefix)] for prefix in prefixes}
    order = interleave({prefix: len(group) for prefix, group in units.items()})
    template = next(iter(units.values()))[0]
    parts, taken = [rppd(dummy_resistor(template, f"{prefixes[0]}_end0"))], {prefix: 0 for prefix in prefixes}
    for index, prefix in enumerate(order):
        if prefix == "dummy":
            parts.append(rppd(dummy_resistor(template, f"{prefixes[0]}_middle")))
            continue
        parts.append(rppd(units[prefix][taken[prefix]]))
        taken[prefix] += 1
    parts.append(rppd(dummy_resistor(template, f"{prefixes[0]}_end1")))
    return parts


def mos(device, fingers=None, name=None):
    d, g, s, b = device["nets"]
    count = fingers or int(device["params"]["ng"])
    width = size(device["params"]["w"]) / int(device["params"]["ng"])
    columns = [s if index % 2 == 0 else d for index in range(count + 1)]
    return mos_strip(name or device["name"], "pmos", columns, [g] * count, width, size(device["params"]["l"]), b)


def source_rows(devices):
    by_name = {d["name"]: d for d in devices}
    units = {name: int(by_name[name]["params"]["ng"]) // SOURCE_FINGERS for name in PG_SOURCES}
    if len(set(units.values())) != 1:
        raise ValueError(f"the PG sources need equal finger counts, found {units}")
    grid = source_grid(units["xm1"])
    rows, count = [], {name: 0 for name in PG_SOURCES}
    for row_index, names in enumerate(grid):
        row = []
        for name in names:
            part = mos(by_name[name], SOURCE_FINGERS, f"{name}.unit{count[name]}")
            part.cell = SOURCE_CELL
            count[name] += 1
            row.append(part)

        # end each row with a dummy unit on VDD, drawn apart from the unit cell so that the
        # matching check does not count it
        dummy = dict(by_name["xm1"], nets=["VDD", "VDD", "VDD", "VDD"])
        rows.append([mos(dummy, SOURCE_FINGERS, f"xm1.dummy{row_index}a")] + row
                    + [mos(dummy, SOURCE_FINGERS, f"xm1.dummy{row_index}b")])
    return rows


def floorplan(devices, npn_box):
    by_name = {d["name"]: d for d in devices}
    capacitors = [capacitor(d) for d in devices if d["model"] == "cap_cmim"]
    q1 = [d for d in devices if d["name"].startswith("xq1")]
    q2 = [d for d in devices if d["name"].startswith("xq2")]
    bias = [mos(by_name[name]) for name in ("xm4", "xm5", "xm6")]
    rows = [capacitors[:4], capacitors[4:],
            resistor_row(devices, CORE_STRINGS),
            resistor_row(devices, DEGENERATION_STRINGS) + resistor_row(devices, REST_STRINGS),
            bias]
    rows += source_rows(devices)
    rows.append([hbt_array(q1, q2, npn_box)])
    listed = {part.name.split(".")[0] for row in rows for part in row}
    listed.update(d["name"] for d in devices if re.match(r"x(r|rs)\w*_\d+$", d["name"]) or d["name"].startswith("xq"))
    missing = [d["name"] for d in devices if d["name"] not in listed]
    if missing:
        raise ValueError(f"devices not placed: {missing}")
    return rows


# Placement
def spacing(left, right):
    """Resistor units at their own close pitch, every other pair as in the buffer."""
    return UNIT_GAP if left.kind == right.kind == "rppd" else gap(left, right)


def place(parts, origin):
    return buffer_place(parts, origin, spacing)


# Routing
def choose_spines(row_pins, blocked, widths):
    """A Metal4 spine for every net with pins in more than one row, near its pins and clear of
    other spines, of Metal4 pins and of blocked spans."""
    spans = {}
    for index, pins in enumerate(row_pins):
        for net, _, _, _ in pins:
            spans.setdefault(net, set()).add(index)
    nets = sorted((net for net, rows in spans.items() if len(rows) > 1), key=lambda n: -len(spans[n]))
    low_x = min(x for pins in row_pins for _, x, _, _ in pins) - 5
    high_x = max(x for pins in row_pins for _, x, _, _ in pins) + 5
    placed, spine_x = [], {}
    for net in nets:
        low, high = min(spans[net]), max(spans[net])
        xs = [x for index in range(low, high + 1) for name, x, _, _ in row_pins[index] if name == net]
        centre = sorted(xs)[len(xs) // 2]
        m4 = [x for index in range(low, high + 1) for _, x, _, level in row_pins[index] if level == "m4"]
        half = widths.get(net, SPINE_WIDTH) / 2
        for step in range(20000):
            x = snap(centre + (step + 1) // 2 * (1 if step % 2 else -1) * 0.35)
            if not low_x <= x <= high_x:
                continue
            if any(abs(x - other) < SPINE_SPACE + half + other_half and not (high < a or low > b)
                   for other, a, b, other_half in placed):
                continue
            if any(abs(x - other) < SPINE_PITCH - SPINE_WIDTH / 2 + half for other in m4):
                continue
            margin = SPINE_PITCH - SPINE_WIDTH / 2 + half
            if any(a - margin < x < b + margin for row, a, b in blocked if low < row <= high):
                continue
            break
        else:
            raise RuntimeError(f"no room for the spine of {net}")
        placed.append((x, low, high, half))
        spine_x[net] = x
    return spine_x


def route(rows, widths=None):
    """Place the rows one above the other, each centred on the widest, and give every net a
    track in the channel above each row that it reaches and a spine across its rows. widths
    gives the nets whose tracks and spines are wider than the least."""
    widths = widths or {}
    width = max(place(row, 0.0)["right"] for row in rows)

    # centre every row on the widest
    placed = []
    for row in rows:
        right = place(row, 0.0)["right"]
        placed.append(place(row, snap((width - right) / 2)))
    row_pins = [row["pins"] for row in placed]
    blocked = [(index, part.bbox()[0] + dx, part.bbox()[2] + dx)
               for index, row in enumerate(placed) for part, dx, _ in row["parts"] if part.kind == "hbt"]
    spine_x = choose_spines(row_pins, blocked, widths)

    # stack the rows and pack each channel's tracks
    y, plan = 0.0, []
    for index, row in enumerate(placed):
        xs = {}
        for net, x, _, _ in row["pins"]:
            xs.setdefault(net, []).append(x)
        intervals = {net: extent(values, spine_x.get(net)) for net, values in xs.items()}

        # reach past both edges of a wide spine, so that its vias sit inside the track
        for net in intervals:
            if net in spine_x:
                reach = widths.get(net, SPINE_WIDTH) / 2 + 0.1
                low, high = intervals[net]
                intervals[net] = (min(low, spine_x[net] - reach), max(high, spine_x[net] + reach))
        assigned, count = pack_tracks(intervals)
        track_widths = [max([widths.get(net, TRACK_WIDTH) for net, k in assigned.items() if k == track])
                        for track in range(count)]
        channel = y + row["height"] + ROW_GAP
        centres, edge = [], channel + 0.3 - TRACK_WIDTH / 2
        for width in track_widths:
            centres.append(snap(edge + width / 2))
            edge += width + TRACK_SPACE
        tracks = {net: centres[track] for net, track in assigned.items()}
        plan.append({"y": y, "tracks": tracks, "intervals": intervals, "widths": widths})
        y = edge + TRACK_WIDTH / 2 + ROW_GAP
    return placed, plan, spine_x


def via_grid(cell, layer, x, y, width, height):
    """Vias on a pitch of 0.42 um over the crossing of two lines, one where the lines are narrow."""
    columns = max(1, int((width - VIA_SIZE - 0.1) / VIA_PITCH) + 1)
    rows = max(1, int((height - VIA_SIZE - 0.1) / VIA_PITCH) + 1)
    for column in range(columns):
        for row in range(rows):
            via_box(cell, layer, x + (column - (columns - 1) / 2) * VIA_PITCH, y + (row - (rows - 1) / 2) * VIA_PITCH)


def draw(placed, plan, spine_x, library_cells, top=TOP, ports=PORTS):
    cell = gdstk.Cell(top)
    spans = {}
    for index, (row, channel) in enumerate(zip(placed, plan)):
        y = channel["y"]
        for part, dx, dy in row["parts"]:
            shapes = part.shapes
            if getattr(part, "cell", None):
                cell.add(gdstk.Reference(library_cells[part.cell], (snap(dx), snap(dy + y))))
                shapes = []
            for layer, a, b, c, d in shapes:
                if layer != (0, 0):
                    rect(cell, layer, a + dx, b + dy + y, c + dx, d + dy + y)
            for name, x, ry in getattr(part, "references", []):
                cell.add(gdstk.Reference(library_cells[name], (snap(x + dx), snap(ry + dy + y))))

        # lead each pin up to its track
        for net, px, py, level in row["pins"]:
            py += y
            ty = channel["tracks"][net]
            strap, via, half = (METAL2, VIA2, 0.1) if level == "m2" else (METAL4, VIA3, 0.15)
            rect(cell, strap, px - half, min(py, ty - 0.145), px + half, max(py + 0.3, ty + 0.145))
            via_box(cell, via, px, ty)
        widths = channel.get("widths", {})
        for net, (low, high) in channel["intervals"].items():
            ty = channel["tracks"][net]
            width = widths.get(net, TRACK_WIDTH)
            rect(cell, METAL3, low, ty - width / 2, high, ty + width / 2)
            if net in spine_x:
                via_grid(cell, VIA3, spine_x[net], ty, widths.get(net, SPINE_WIDTH), width)
                spans.setdefault(net, []).append((ty, width))

    # draw the spines
    for net, x in spine_x.items():
        half = plan[0].get("widths", {}).get(net, SPINE_WIDTH) / 2
        low = min(ty - width / 2 for ty, width in spans[net])
        high = max(ty + width / 2 for ty, width in spans[net])
        rect(cell, METAL4, x - half, low - 0.2, x + half, high + 0.2)

    # label the ports on their spines, or else on their first track
    for net in ports:
        index = next(i for i, channel in enumerate(plan) if net in channel["tracks"])
        ty = plan[index]["tracks"][net]
        if net in spine_x:
            x, layer = spine_x[net], METAL4
        else:
            x, layer = plan[index]["intervals"][net][0] + 0.3, METAL3
        rect(cell, (layer[0], PIN_PURPOSE), x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
        cell.add(gdstk.Label(net, (x, ty), layer=layer[0], texttype=TEXT_PURPOSE))
    return cell


def kit_cells():
    if not KIT_CELLS.is_file():
        raise FileNotFoundError(f"the kit's cell library {KIT_CELLS} is missing (is PDK_ROOT set?)")
    kit = gdstk.read_gds(str(KIT_CELLS))
    npn = next(c for c in kit.cells if c.name == NPN)
    return [npn] + list(npn.dependencies(True))


def write(target, cells, rows, spines):
    """Write the cells, the top cell first, and report its size."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)
    (left, bottom), (right, upper) = cells[0].bounding_box()
    print(f"wrote {target}: {rows} rows, {spines} spines, {right - left:.1f} x {upper - bottom:.1f} um")


def main(target):
    devices = read_schematic()
    cells = kit_cells()
    npn = cells[0]
    (x0, y0), (x1, y1) = npn.bounding_box()
    library_cells = {c.name: c for c in cells}

    # one cell for every PG source unit, so that the matching check finds them
    rows = floorplan(devices, (x0, y0, x1, y1))
    widths = {net: WIDE_TRACK for net, _, _, _ in (pin for part in rows[CORE_ROW] for pin in part.pins)}
    widths.update((net, WIDE_TRACK) for net in WIDE_NETS)
    placed, plan, spine_x = route(rows, widths)
    unit = next(part for row in placed for part, _, _ in row["parts"] if getattr(part, "cell", None))
    source = gdstk.Cell(SOURCE_CELL)
    for layer, a, b, c, d in unit.shapes:
        rect(source, layer, a, b, c, d)
    library_cells[SOURCE_CELL] = source
    top = draw(placed, plan, spine_x, library_cells)

    write(target, [top, source] + cells, len(placed), len(spine_x))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/rota_core.gds")
