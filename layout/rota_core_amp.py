"""rota_core_amp layout"""

import math
import re
import sys
from pathlib import Path

from rota_buffer import cmim, input_strips, mos_device, snap
from rota_core import draw, mos, read_schematic, resistor_row, route, size, write

SCHEMATIC = Path(__file__).resolve().parents[1] / "spice" / "rota_core_amp.sp"
TOP = "rota_core_amp"
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IB"]

# Input pair in four rows
# The upper two rows repeat the lower two turned by half a turn, so that xm1 and xm2 share one centroid.
PAIR = ("xm1", "xm2")
PAIR_ROWS = 4

# Mirror load, two units a side in the order A B B A
MIRROR_UNITS = ["xm3", "xm4", "xm4", "xm3"]
MIRROR_FINGERS = 4

# Tail and bias mirror side by side
BIAS = ["xmt", "xmb", "xm7"]

# Resistor units and the largest MIM that MIM.g allows, in um2
RESISTOR_UNITS = r"x(rl3|rl4|rz)_\d+"
MIM_AREA = 5625


def transistor(device):
    """A schematic transistor in the form that the buffer's drawing functions take."""
    drain, gate, source, body = device["nets"]
    return {"name": device["name"], "kind": "pmos" if device["model"].endswith("pmos") else "nmos",
            "d": drain, "g": gate, "s": source, "b": body, "w": size(device["params"]["w"]),
            "l": size(device["params"]["l"]), "ng": int(device["params"]["ng"])}


def pair_rows(a, b):
    """The strips of the input pair, each row with a dummy at either end."""
    dummy, *strips, _ = input_strips(a, b, "nmos", a["b"])
    if len(strips) % PAIR_ROWS:
        raise ValueError(f"{len(strips)} input strips do not fill {PAIR_ROWS} rows")
    count = len(strips) // PAIR_ROWS
    return [[dummy] + strips[index * count:(index + 1) * count] + [dummy] for index in range(PAIR_ROWS)]


def floorplan(devices):
    by_name = {d["name"]: d for d in devices}
    missing = [d["name"] for d in devices if d["name"] not in {*PAIR, *MIRROR_UNITS, *BIAS, "xm6", "xcc"}
               and not re.fullmatch(RESISTOR_UNITS, d["name"])]
    if missing:
        raise ValueError(f"devices not placed: {missing}")

    # Split the Miller capacitor into equal plates side by side, because MIM.g limits the area of
    # one MIM. LVS merges the parallel plates back into the schematic's one device.
    capacitor = by_name["xcc"]
    width, length = size(capacitor["params"]["w"]), size(capacitor["params"]["l"])
    plates = math.ceil(width * length / MIM_AREA)
    if abs(plates * snap(width / plates) - width) > 1e-6:
        raise ValueError(f"xcc does not split into {plates} plates on the grid")
    miller = [cmim({"name": f"xcc.plate{index}", "top": capacitor["nets"][0], "bottom": capacitor["nets"][1],
                    "w": snap(width / plates), "l": length}) for index in range(plates)]
    rows = [resistor_row(devices, ["xrz"]) + miller]

    # place the mirror load beside its degeneration, then the second stage
    taken = {name: 0 for name in MIRROR_UNITS}
    mirror = []
    for name in MIRROR_UNITS:
        mirror.append(mos(by_name[name], MIRROR_FINGERS, f"{name}.unit{taken[name]}"))
        taken[name] += 1
    rows.append(resistor_row(devices, ["xrl3", "xrl4"]) + mirror + [mos(by_name["xm6"])])

    # add the input pair, then the tail and bias mirror
    rows += pair_rows(*(transistor(by_name[name]) for name in PAIR))
    rows.append([mos_device(transistor(by_name[name])) for name in BIAS])
    return rows


def main(target):
    devices = read_schematic(SCHEMATIC, TOP)
    print(f"rota_core_amp: {len(devices)} devices in {SCHEMATIC.name}")
    placed, plan, spine_x = route(floorplan(devices))
    top = draw(placed, plan, spine_x, {}, TOP, PORTS)

    write(target, [top], len(placed), len(spine_x))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/rota_core_amp.gds")
