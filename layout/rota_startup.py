"""rota_startup layout"""

import sys
from pathlib import Path

from rota_buffer import ACTIV, COLUMN, CONT, METAL1, METAL4, VIA1, mos_strip, rppd
from rota_core import (LINE_Y, NPN_PITCH, RING_Y, Block, capacitor, draw, hbt_unit, kit_cells, read_schematic, resistor,
                       route, size, strings, write)

SCHEMATIC = Path(__file__).resolve().parents[1] / "spice" / "rota_startup.sp"
TOP = "rota_startup"
PORTS = ["VDD", "VSS", "PG", "VA"]

# Narrow transistors
# A contact with its Activ enclosure (Cnt.a, Cnt.c) needs 0.3 um. A narrower device is drawn
# w wide under its gates, and its Activ widens to 0.3 um only around each contact, 0.1 um clear
# of the gate so that the poly end caps keep Gat.d.
CONTACT_WIDTH = 0.3
CONTACT_ACTIV = 0.15

# The weak stack is one strip whose inner nodes carry no contact, because nothing else reaches them.
STACK = ["xmw1", "xmw2", "xmw3", "xmw4", "xmw5", "xmw6"]

# Transistor rows, left to right
NMOS_ROW = ["xmt0", "xmt1", "xmk", "xmlim", "xmr", "xmpd", "xmva", "xmca", "xmcb"]
PMOS_ROW = ["xms1", "xms2", "xms3", "xmg", "xmla", "xmlb"]

# The R_P string runs backwards, so that it ends on BP beside the R_B string.
RESISTOR_STRINGS = [("xrsb", False), ("xrp", True), ("xrb", False)]

HBT_LINE = LINE_Y["q2"]
PIN_REACH = 0.8         # how far the HBT row's lines run past the end units to their pins


# Transistors
def strip(name, kind, columns, gates, width, length, body, inner=()):
    """mos_strip's strip, narrowed under the gates below a contact's width, with the columns
    listed in inner left without contacts."""
    part = mos_strip(name, kind, columns, gates, max(width, CONTACT_WIDTH), length, body)
    if width >= CONTACT_WIDTH and not inner:
        return part
    pitch = COLUMN + length
    centres = [index * pitch + COLUMN / 2 for index in range(len(columns))]
    bare = {centres[index] for index in inner}
    drawn = max(width, CONTACT_WIDTH)
    diffusion = (ACTIV, 0.0, 0.0, round(len(columns) * COLUMN + len(gates) * length, 4), drawn)
    if diffusion not in part.shapes:
        raise ValueError(f"{name}: mos_strip drew no diffusion {diffusion}")

    # drop the strip's diffusion and the contact columns of the inner nodes
    def bare_column(shape):
        layer, x0, _, x1, _ = shape
        return layer in (CONT, METAL1, VIA1) and any(abs((x0 + x1) / 2 - x) < 1e-6 for x in bare)

    part.shapes = [shape for shape in part.shapes if shape != diffusion and not bare_column(shape)]
    part.pins = [pin for pin in part.pins if not any(abs(pin[1] - x) < 1e-6 for x in bare)]

    # draw the neck under the gates and a contact pad around each outer column
    low = (drawn - width) / 2
    part.box(ACTIV, centres[0], low, centres[-1], low + width)
    for x in centres:
        if x not in bare:
            part.box(ACTIV, x - CONTACT_ACTIV, 0, x + CONTACT_ACTIV, drawn)
    return part


def mos_kind(device):
    return {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}[device["model"]]


def transistor(device):
    d, g, s, b = device["nets"]
    if int(device["params"]["ng"]) != 1:
        raise ValueError(f"{device['name']}: only single fingers are drawn, found ng={device['params']['ng']}")
    return strip(device["name"], mos_kind(device), [s, d], [g], size(device["params"]["w"]), size(device["params"]["l"]), b)


def weak_stack(by_name):
    """The six series devices of the injection pull-up on one diffusion."""
    devices = [by_name[name] for name in STACK]
    columns = [devices[0]["nets"][2]]
    for device in devices:
        d, g, s, _ = device["nets"]
        if s != columns[-1] or g != devices[0]["nets"][1] or device["params"] != devices[0]["params"]:
            raise ValueError(f"{device['name']} does not continue the weak stack")
        columns.append(d)
    params = devices[0]["params"]
    return strip("weak_stack", mos_kind(devices[0]), columns, [devices[0]["nets"][1]] * len(devices),
                 size(params["w"]), size(params["l"]), devices[0]["nets"][3], range(1, len(columns) - 1))


# HBT row
def hbt_row(units, npn_box):
    """The diode-connected units side by side on their abutted substrate rings, every one active,
    wired as the core's array: base and collector up to one Metal4 line, emitter and ring to another."""
    part = Block("hbt", "hbt")
    net = units[0]["nets"][0]
    for unit in units:
        if unit["nets"] != [net, net, "VSS", "VSS"]:
            raise ValueError(f"{unit['name']}: expected a diode on {net} to VSS, found {unit['nets']}")
    pitch = NPN_PITCH[0]
    right = pitch * (len(units) - 1)
    for index in range(len(units)):
        hbt_unit(part, index * pitch, 0.0, HBT_LINE, npn_box)

    # run the lines along the row, VSS out to the left and the diode net out to the right
    half = pitch / 2
    part.box(METAL1, -half, RING_Y - 0.13, right + half, RING_Y + 0.13)
    part.box(METAL4, -half - PIN_REACH, RING_Y - 0.1, right + half, RING_Y + 0.1)
    part.box(METAL4, -half, HBT_LINE - 0.1, right + half + PIN_REACH, HBT_LINE + 0.1)
    part.pin("VSS", -half - PIN_REACH + 0.15, RING_Y - 0.1, "m4")
    part.pin(net, right + half + PIN_REACH - 0.15, HBT_LINE - 0.1, "m4")
    return part


# Floorplan
def resistor_row(devices):
    row = []
    for prefix, backwards in RESISTOR_STRINGS:
        units = [rppd(resistor(device)) for device in strings(devices, prefix)]
        row.extend(units[::-1] if backwards else units)
    return row


def floorplan(devices, npn_box):
    by_name = {d["name"]: d for d in devices}
    capacitors = [capacitor(d) for d in devices if d["model"] == "cap_cmim"]
    hbts = [d for d in devices if d["model"] == "npn13G2"]
    rows = [capacitors + [hbt_row(hbts, npn_box)],
            resistor_row(devices),
            [transistor(by_name[name]) for name in NMOS_ROW],
            [transistor(by_name[name]) for name in PMOS_ROW],
            [weak_stack(by_name)]]

    # check that every device of the schematic is drawn
    listed = set(NMOS_ROW + PMOS_ROW + STACK)
    listed.update(d["name"] for prefix, _ in RESISTOR_STRINGS for d in strings(devices, prefix))
    listed.update(d["name"] for d in devices if d["model"] in ("cap_cmim", "npn13G2"))
    missing = [d["name"] for d in devices if d["name"] not in listed]
    if missing:
        raise ValueError(f"devices not placed: {missing}")
    return rows


def main(target):
    devices = read_schematic(SCHEMATIC, TOP)
    print(f"read {len(devices)} devices of {TOP} from {SCHEMATIC.name}")
    cells = kit_cells()
    (x0, y0), (x1, y1) = cells[0].bounding_box()
    library_cells = {c.name: c for c in cells}

    # place, route and draw
    placed, plan, spine_x = route(floorplan(devices, (x0, y0, x1, y1)))
    top = draw(placed, plan, spine_x, library_cells, TOP, PORTS)

    write(target, [top] + cells, len(placed), len(spine_x))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/rota_startup.gds")
