"""Common-centroid check of rota_core"""

import argparse
import itertools
import math
import sys

import gdstk

# Conventions of the drawn core
# Database unit 1 nm and user unit 1 um. Ports are text labels (texttype 25) in the top cell, each on its
# port's metal. Internal nets (NQ2, NREF) carry no label. Nets come from the drawn rectangles of the metal
# and via layers only, flattened through every cell.
TOP = "rota_core"
UNITS = (1e-6, 1e-9)
LABEL_TYPE = 25
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67), ("TopMetal1", 126)]
VIAS = [("Via1", 19), ("Via2", 29), ("Via3", 49), ("Via4", 66), ("TopVia1", 125)]
ACTIV = (1, 0)

# HBT units
# Every unit is a reference in the top cell to the kit's npn13G2, translated only, placed at its origin
# (the emitter centre). Terminals are probed at points inside their strips, in the cell's own coordinates.
# A unit with every terminal on VSS is a dummy. Q1 is the diode group on VA and Q2 the other one.
HBT_CELL = "npn13G2"
COLLECTOR = ("Metal1", 0.0, 1.14)
BASE = ("Metal1", 0.0, -1.13)
EMITTER = ("Metal2", 0.0, 0.0)

# PG sources
# Every unit is a reference in the top cell to rota_core_source, placed at the centre of the cell's widest
# Activ box, where its drain column lies on Metal1. The drains fall into three groups (VA, VB, NREF).
SOURCE_CELL = "rota_core_source"

TOLERANCE = 0.1  # um, 1/60 of the HBT pitch, far above the 5 nm grid error and far below one swap (0.7 um)

# Integer coordinates and search buckets, nm
NM = 1000
BUCKET = 5000


class LayoutError(Exception):
    pass


def point_text(point):
    return f"({point[0]:.3f}, {point[1]:.3f})"


class Nets:
    """Metal and via rectangles of a cell, flattened, joined where shapes of a layer touch or a via overlaps."""

    def __init__(self, cell):
        self.boxes, self.buckets = [], {}
        for name, number in METALS + VIAS:
            for polygon in cell.get_polygons(layer=number, datatype=0):
                self.add(name, polygon)
        self.parent = list(range(len(self.boxes)))

        # join touching shapes of one layer
        for indices in self.buckets.values():
            for first, second in itertools.combinations(indices, 2):
                if self.meet(first, second, touching=True):
                    self.join(first, second)

        # join each via to the metals below and above it
        for (via, _), below, above in zip(VIAS, METALS, METALS[1:]):
            for (layer, column, row), indices in list(self.buckets.items()):
                if layer != via:
                    continue
                for metal in (below[0], above[0]):
                    for index in indices:
                        for other in self.buckets.get((metal, column, row), []):
                            if self.meet(index, other, touching=False):
                                self.join(index, other)

    def add(self, layer, polygon):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if not math.isclose(polygon.area(), (x1 - x0) * (y1 - y0), rel_tol=1e-6):
            raise LayoutError(f"{layer} shape at {point_text((x0, y0))} is not a rectangle")
        box = (layer,) + tuple(round(value * NM) for value in (x0, y0, x1, y1))
        self.boxes.append(box)
        for column in range(box[1] // BUCKET, box[3] // BUCKET + 1):
            for row in range(box[2] // BUCKET, box[4] // BUCKET + 1):
                self.buckets.setdefault((layer, column, row), []).append(len(self.boxes) - 1)

    def meet(self, first, second, touching):
        _, ax0, ay0, ax1, ay1 = self.boxes[first]
        _, bx0, by0, bx1, by1 = self.boxes[second]
        if touching:
            return ax0 <= bx1 and bx0 <= ax1 and ay0 <= by1 and by0 <= ay1
        return ax0 < bx1 and bx0 < ax1 and ay0 < by1 and by0 < ay1

    def root(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)

    def count(self):
        return len({self.root(index) for index in range(len(self.boxes))})

    def at(self, layer, point):
        """Root of the net on a layer at a point in um, or None where the layer has no shape."""
        x, y = (round(value * NM) for value in point)
        for index in self.buckets.get((layer, x // BUCKET, y // BUCKET), []):
            _, x0, y0, x1, y1 = self.boxes[index]
            if x0 <= x <= x1 and y0 <= y <= y1:
                return self.root(index)
        return None


def read(path):
    try:
        units = gdstk.gds_units(path)
        library = gdstk.read_gds(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    if not all(math.isclose(found, wanted) for found, wanted in zip(units, UNITS)):
        raise LayoutError(f"{path}: user unit {units[0]} m and database unit {units[1]} m, expected 1 um and 1 nm")
    cells = {cell.name: cell for cell in library.cells}
    if TOP not in cells:
        raise LayoutError(f"{path}: no top cell {TOP}, cells {sorted(cells)}")
    return cells


def port_names(top, nets):
    """Net names by root from the port labels of the top cell."""
    metals = {number: name for name, number in METALS}
    names = {}
    for label in top.labels:
        if label.texttype != LABEL_TYPE or label.layer not in metals:
            continue
        layer = metals[label.layer]
        root = nets.at(layer, label.origin)
        if root is None:
            raise LayoutError(f"label {label.text} at {point_text(label.origin)} lies on no {layer} shape")
        names.setdefault(root, set()).add(label.text)
    for found in names.values():
        if len(found) > 1:
            raise LayoutError(f"ports {', '.join(sorted(found))} are joined in the drawn metal")
    return {root: found.pop() for root, found in names.items()}


def placements(top, name):
    """References of the top cell to one cell, with each array repetition given as an offset."""
    found = []
    for reference in top.references:
        if reference.cell_name == name:
            offsets = reference.repetition.get_offsets() if reference.repetition.size else [(0.0, 0.0)]
            found += [(reference, (float(dx), float(dy))) for dx, dy in offsets]
    return found


def net_key(root, names):
    return names.get(root, root)


def shown(key):
    return key if isinstance(key, str) else "unlabelled"


def centroid(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def describe(groups):
    return ", ".join(f"{shown(key)} with {len(points)} unit{'s' * (len(points) != 1)}"
                     for key, points in groups.items())


def hbt_groups(top, nets, names):
    """Positions of the diode-connected units by collector net, dummies left out."""
    groups, dummies = {}, 0
    units = placements(top, HBT_CELL)
    for reference, (dx, dy) in units:
        origin = (reference.origin[0] + dx, reference.origin[1] + dy)
        if abs(math.remainder(reference.rotation, 2 * math.pi)) > 1e-9 or reference.magnification != 1 \
                or reference.x_reflection:
            raise LayoutError(f"{HBT_CELL} at {point_text(origin)} is rotated, mirrored or scaled")
        terminals = []
        for terminal, (layer, x, y) in zip(("collector", "base", "emitter"), (COLLECTOR, BASE, EMITTER)):
            root = nets.at(layer, (origin[0] + x, origin[1] + y))
            if root is None:
                raise LayoutError(f"{HBT_CELL} at {point_text(origin)} has no {layer} at its {terminal}")
            terminals.append(net_key(root, names))
        collector, base, emitter = terminals
        if terminals == ["VSS"] * 3:
            dummies += 1
        elif collector != base or emitter != "VSS":
            raise LayoutError(f"{HBT_CELL} at {point_text(origin)} has collector on {shown(collector)}, "
                              f"base on {shown(base)} and emitter on {shown(emitter)}")
        else:
            groups.setdefault(collector, []).append(origin)
    print(f"{HBT_CELL}: {len(units)} units, {dummies} dummies on VSS")
    if len(groups) != 2 or "VA" not in groups:
        raise LayoutError(f"expected two diode nets with one on VA, found {len(groups)}: "
                          f"{describe(groups) or 'none'}")
    return groups


def source_groups(cells, top, nets, names):
    """Drain positions of the source units by drain net."""
    units = placements(top, SOURCE_CELL)
    if not units:
        raise LayoutError(f"no {SOURCE_CELL} units in {TOP}")
    if SOURCE_CELL not in cells:
        raise LayoutError(f"{SOURCE_CELL} is referenced but not defined")
    boxes = cells[SOURCE_CELL].get_polygons(layer=ACTIV[0], datatype=ACTIV[1])
    if not boxes:
        raise LayoutError(f"{SOURCE_CELL} holds no Activ box")
    widest = max(boxes, key=lambda box: box.bounding_box()[1][0] - box.bounding_box()[0][0])

    groups = {}
    for reference, offset in units:
        drain = drain_position(reference, widest, offset)
        root = nets.at("Metal1", drain)
        if root is None:
            raise LayoutError(f"{SOURCE_CELL} has no Metal1 on its drain at {point_text(drain)}")
        groups.setdefault(net_key(root, names), []).append(drain)
    print(f"{SOURCE_CELL}: {len(units)} units")
    if len(groups) != 3 or not {"VA", "VB"} <= set(groups):
        raise LayoutError(f"expected three drain nets with VA and VB among them, found {len(groups)}: "
                          f"{describe(groups)}")
    return groups


def drain_position(reference, widest, offset=(0.0, 0.0)):
    box = widest.copy()
    box.transform(reference.magnification, reference.x_reflection, reference.rotation, reference.origin)
    (x0, y0), (x1, y1) = box.bounding_box()
    return ((x0 + x1) / 2 + offset[0], (y0 + y1) / 2 + offset[1])


def report(title, points):
    print(f"{title}: {len(points)} units, centroid {point_text(centroid(points))} um")
    return centroid(points)


def main():
    parser = argparse.ArgumentParser(description="Centroid distances of Q1 and Q2 and of the PG sources")
    parser.add_argument("gds", help="layout of the core, for example build/layout/rota_core.gds")
    arguments = parser.parse_args()
    print(f"reading {arguments.gds}")

    # find the nets, the ports and the unit groups
    try:
        cells = read(arguments.gds)
        top = cells[TOP]
        nets = Nets(top)
        print(f"{TOP}: {len(nets.boxes)} metal and via rectangles in {nets.count()} nets")
        names = port_names(top, nets)
        print(f"port labels on metal: {', '.join(sorted(names.values())) or 'none'}")
        for port in ("VA", "VB", "VSS"):
            if port not in names.values():
                raise LayoutError(f"no {port} label on a metal shape of {TOP}")
        diodes = hbt_groups(top, nets, names)
        sources = source_groups(cells, top, nets, names)
    except LayoutError as error:
        print(f"ERROR {error}")
        return 2

    # print the centroid of each group
    q1 = report("Q1 on VA", diodes["VA"])
    q2_net = next(key for key in diodes if key != "VA")
    q2 = report(f"Q2 on {shown(q2_net)}", diodes[q2_net])
    order = ["VA", "VB"] + [key for key in sources if key not in ("VA", "VB")]
    pg = [report(f"PG drain on {shown(key)}", sources[key]) for key in order]

    # compare the distances with the tolerance
    figures = {
        "q1_q2_centroid_um": math.dist(q1, q2),
        "pg_centroid_spread_um": max(math.dist(first, second) for first, second in itertools.combinations(pg, 2)),
    }
    for name, distance in figures.items():
        print(f"{name} = {distance:.3f}")
    print(f"tolerance_um = {TOLERANCE:.3f}")
    above = [name for name, distance in figures.items() if distance > TOLERANCE]
    if above:
        print(f"FAIL {', '.join(above)} above {TOLERANCE:.3f} um")
        return 1
    print(f"PASS both centroid distances within {TOLERANCE:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
