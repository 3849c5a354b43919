"""Latch-up and wide-metal rules on a drawn GDS"""

import argparse
import bisect
import sys

import gdstk

# Layers of the kit
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Wide-metal spacing: (layer, rule, width above, run above, least space)
WIDE_RULES = [
    ("Metal1", "M1.e", 0.3, 1.0, 0.22),
    ("Metal1", "M1.f", 10.0, 10.0, 0.6),
] + [
    (name, f"M{index}.e", 0.39, 1.0, 0.24) for index, name in enumerate(["Metal2", "Metal3", "Metal4", "Metal5"], 2)
] + [
    (name, f"M{index}.f", 10.0, 10.0, 0.6) for index, name in enumerate(["Metal2", "Metal3", "Metal4", "Metal5"], 2)
] + [
    ("TopMetal2", "TM2.bR", 5.0, 50.0, 5.0),
]

LATCHUP_DISTANCE = 20.0
EPSILON = 1e-4


class LayoutError(Exception):
    pass


def load(path, cell_name):
    try:
        library = gdstk.read_gds(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    tops = library.top_level()
    if cell_name:
        tops = [cell for cell in library.cells if cell.name == cell_name]
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {[cell.name for cell in tops]}")
    top = tops[0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    if not shapes:
        raise LayoutError(f"{path}: cell {top.name} holds no shapes")
    return top.name, shapes


def merged(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


# LU.b
def check_latchup(shapes):
    """Return the uncovered N+ pieces and the largest distance from N+ to a tie, in um."""
    activ = shapes.get(ACTIV, [])
    psd = shapes.get(PSD, [])
    nwell = shapes.get(NWELL, [])
    contacts = shapes.get(CONT, [])
    nplus = gdstk.boolean(gdstk.boolean(activ, psd, "not"), nwell, "not")
    pplus = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not")
    ties = [tie for tie in pplus if gdstk.boolean(tie, contacts, "and")]
    print(f"LU.b: {len(nplus)} N+ areas outside NWell, {len(ties)} substrate ties")
    if not nplus:
        return [], 0.0
    if not ties:
        return nplus, float("inf")

    def uncovered(distance):
        grown = gdstk.offset(ties, distance, join="round", tolerance=0.005)
        return gdstk.boolean(nplus, grown, "not")

    # Shrink the distance by halves to report how close the layout comes to the limit.
    outside = [piece for piece in uncovered(LATCHUP_DISTANCE) if piece.area() > EPSILON]
    if outside:
        return outside, None
    low, high = 0.0, LATCHUP_DISTANCE
    while high - low > 0.05:
        middle = (low + high) / 2
        if any(piece.area() > EPSILON for piece in uncovered(middle)):
            low = middle
        else:
            high = middle
    return [], high


# Wide-metal spacing
def wide_parts(polygon, width):
    half = width / 2 + 0.001
    core = gdstk.offset(polygon, -half, join="miter")
    return gdstk.offset(core, half, join="miter") if core else []


def signed_area(points):
    total = 0.0
    for index in range(len(points)):
        (x0, y0), (x1, y1) = points[index], points[(index + 1) % len(points)]
        total += x0 * y1 - x1 * y0
    return total / 2


def edges(polygon):
    """Manhattan edges as (axis, position, low, high, outward sign); other edges are counted apart."""
    points = polygon.points
    clockwise = signed_area(points) < 0
    result, skipped = [], 0
    for index in range(len(points)):
        (x0, y0), (x1, y1) = points[index], points[(index + 1) % len(points)]
        if abs(y0 - y1) < EPSILON:
            sign = 1 if (x1 < x0) != clockwise else -1
            result.append(("y", y0, min(x0, x1), max(x0, x1), sign))
        elif abs(x0 - x1) < EPSILON:
            sign = 1 if (y1 > y0) != clockwise else -1
            result.append(("x", x0, min(y0, y1), max(y0, y1), sign))
        else:
            skipped += 1
    return result, skipped


def check_wide(shapes):
    violations = []
    for layer_name, rule, width, run, space in WIDE_RULES:
        metal = merged(shapes.get(METALS[layer_name], []))
        if not metal:
            continue

        # index the facing edges of every piece
        facing = {}
        skipped = 0
        for owner, polygon in enumerate(metal):
            found, lost = edges(polygon)
            skipped += lost
            for axis, position, low, high, sign in found:
                facing.setdefault((axis, sign), []).append((position, low, high, owner))
        for values in facing.values():
            values.sort()
        keys = {key: [value[0] for value in values] for key, values in facing.items()}

        wide_count, closest = 0, None
        for owner, polygon in enumerate(metal):
            for part in wide_parts(polygon, width):
                wide_count += 1
                found, lost = edges(part)
                skipped += lost
                for axis, position, low, high, sign in found:
                    # an edge facing +axis meets edges facing -axis just beyond it, and the reverse
                    other = facing.get((axis, -sign), [])
                    positions = keys.get((axis, -sign), [])
                    if sign > 0:
                        start, stop = bisect.bisect_right(positions, position + EPSILON), \
                            bisect.bisect_left(positions, position + space - EPSILON)
                    else:
                        start, stop = bisect.bisect_right(positions, position - space + EPSILON), \
                            bisect.bisect_left(positions, position - EPSILON)
                    for neighbour, low_n, high_n, owner_n in other[start:stop]:
                        if owner_n == owner:
                            continue
                        overlap = min(high, high_n) - max(low, low_n)
                        if overlap <= run + EPSILON:
                            continue
                        gap = abs(neighbour - position)
                        closest = gap if closest is None else min(closest, gap)
                        where = (position, (low + high) / 2) if axis == "x" else ((low + high) / 2, position)
                        violations.append((rule, gap, overlap, where))
        note = f", {skipped} edges not Manhattan and not measured" if skipped else ""
        print(f"{rule} ({layer_name}, width above {width} um, run above {run} um, space {space} um): "
              f"{wide_count} wide pieces{note}")
    return violations


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="", help="cell to check, default the only top cell")
    arguments = parser.parse_args()
    try:
        name, shapes = load(arguments.gds, arguments.cell)
    except LayoutError as error:
        print(f"ERROR {error}")
        return 2
    print(f"checking {name} in {arguments.gds}")

    failures = 0
    outside, farthest = check_latchup(shapes)
    if outside:
        failures += len(outside)
        for piece in outside[:20]:
            (x0, y0), (x1, y1) = piece.bounding_box()
            print(f"  LU.b violation: N+ from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) "
                  f"lies over {LATCHUP_DISTANCE} um from a substrate tie")
    else:
        print(f"  farthest N+ from a substrate tie: {farthest:.2f} um (limit {LATCHUP_DISTANCE} um)")

    violations = check_wide(shapes)
    for rule, gap, overlap, (x, y) in violations[:50]:
        print(f"  {rule} violation: space {gap:.3f} um over a run of {overlap:.3f} um at ({x:.3f}, {y:.3f})")
    failures += len(violations)

    if failures:
        print(f"FAIL {failures} violations")
        return 1
    print("PASS LU.b and wide-metal spacing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
