"""rota_buffer layout"""

import re
import sys
from pathlib import Path

import gdstk

# Device sizes
# One entry per schematic line of spice/rota_buffer.sp. Transistors: (name, type, d, g, s, b, w, l, ng),
# resistors: (name, "rppd", a, b, bulk, w, l), capacitors: (name, "cmim", top, bottom, w, l),
# instances: (name, subcircuit, [nets], {parameters}). A size may name a parameter of its subcircuit.
SUBCIRCUITS = {
    "rota_buffer_bias": (["VDD", "VSS", "IB", "VBP", "VBN_DRIVER", "VBP_DRIVER"], [
        ("xmn_ib", "nmos", "IB", "IB", "VSS", "VSS", 4, 4, 1),
        ("xmn_copy", "nmos", "VBP", "IB", "VSS", "VSS", 4, 4, 1),
        ("xmp_diode", "pmos", "VBP", "VBP", "VDD", "VDD", 2, 2, 1),
        ("xmp_driver", "pmos", "VBN_DRIVER", "VBP", "VDD", "VDD", 1, 2, 1),
        ("xmn_driver", "nmos", "VBN_DRIVER", "VBN_DRIVER", "VSS", "VSS", 2, 4, 1),
        ("xmn_driver_copy", "nmos", "VBP_DRIVER", "VBN_DRIVER", "VSS", "VSS", 2, 4, 1),
        ("xmp_driver_diode", "pmos", "VBP_DRIVER", "VBP_DRIVER", "VDD", "VDD", 1, 2, 1),
    ]),
    "rota_buffer_inv": (["VDD", "VSS", "A", "Y"], [
        ("xmp", "pmos", "Y", "A", "VDD", "VDD", 1, 0.13, 1),
        ("xmn", "nmos", "Y", "A", "VSS", "VSS", 0.5, 0.13, 1),
    ]),
    "rota_buffer_nor": (["VDD", "VSS", "A", "B", "Y"], [
        ("xmpa", "pmos", "mid", "A", "VDD", "VDD", 2, 0.13, 1),
        ("xmpb", "pmos", "Y", "B", "mid", "VDD", 2, 0.13, 1),
        ("xmna", "nmos", "Y", "A", "VSS", "VSS", 0.5, 0.13, 1),
        ("xmnb", "nmos", "Y", "B", "VSS", "VSS", 0.5, 0.13, 1),
    ]),
    "rota_buffer_sense": (["VDD", "VSS", "A", "Y"], [
        ("xmp", "pmos", "Y", "A", "VDD", "VDD", 0.3, 0.5, 1),
        ("xmn", "nmos", "Y", "A", "VSS", "VSS", 0.3, 1, 1),
    ]),
    "rota_buffer_starved": (["VDD", "VSS", "VBN", "VBP", "A", "Y"], [
        ("xmp_starve", "pmos", "top", "VBP", "VDD", "VDD", 2, 2, 1),
        ("xmp", "pmos", "Y", "A", "top", "VDD", 1, 0.13, 1),
        ("xmn", "nmos", "Y", "A", "bottom", "VSS", 0.5, 0.13, 1),
        ("xmn_starve", "nmos", "bottom", "VBN", "VSS", "VSS", 4, 4, 1),
    ]),
    "rota_buffer_delay": (["VDD", "VSS", "VBN", "VBP", "A", "Y", "YB"], [
        ("xfirst", "rota_buffer_starved", ["VDD", "VSS", "VBN", "VBP", "A", "first"], {}),
        ("xcfirst", "cmim", "first", "VSS", "side", "side"),
        ("xsecond", "rota_buffer_starved", ["VDD", "VSS", "VBN", "VBP", "first", "second"], {}),
        ("xcsecond", "cmim", "second", "VSS", "side", "side"),
        ("xsquare", "rota_buffer_inv", ["VDD", "VSS", "second", "YB"], {}),
        ("xout", "rota_buffer_inv", ["VDD", "VSS", "YB", "Y"], {}),
    ]),
    "rota_buffer_nand": (["VDD", "VSS", "A", "B", "Y"], [
        ("xmpa", "pmos", "Y", "A", "VDD", "VDD", 1, 0.13, 1),
        ("xmpb", "pmos", "Y", "B", "VDD", "VDD", 1, 0.13, 1),
        ("xmna", "nmos", "Y", "A", "mid", "VSS", 1, 0.13, 1),
        ("xmnb", "nmos", "mid", "B", "VSS", "VSS", 1, 0.13, 1),
    ]),
    "rota_buffer_ramp": (["VDD", "VSS", "VBN", "VBP", "A", "Y"], [
        ("xmp", "pmos", "top", "A", "VDD", "VDD", 1, 0.13, 1),
        ("xmp_starve", "pmos", "Y", "VBP", "top", "VDD", 1, 4, 1),
        ("xmn_starve", "nmos", "Y", "VBN", "bottom", "VSS", 4, 4, 1),
        ("xmn", "nmos", "bottom", "A", "VSS", "VSS", 0.5, 0.13, 1),
        ("xcramp", "cmim", "Y", "VSS", "side", "side"),
    ]),
    "rota_buffer_driver": (["VDD", "VSS", "EN", "VBN", "VBP", "TAILN", "TAILP", "CSREST", "GIN", "GREST", "GLN",
                            "GDN"], [
        ("xd1", "rota_buffer_delay", ["VDD", "VSS", "VBN", "VBP", "EN", "d1", "d1b"], {"side": 7}),
        ("xd3", "rota_buffer_delay", ["VDD", "VSS", "VBN", "VBP", "d1", "d3", "d3b"], {"side": 7.5}),
        ("xglnand", "rota_buffer_nand", ["VDD", "VSS", "d1b", "d3b", "glpre"], {}),
        ("xgl", "rota_buffer_ramp", ["VDD", "VSS", "VBN", "VBP", "glpre", "GLN"], {"side": 6.7}),
        ("xgdnand", "rota_buffer_nand", ["VDD", "VSS", "d1", "d3", "gdpre"], {}),
        ("xgd", "rota_buffer_ramp", ["VDD", "VSS", "VBN", "VBP", "gdpre", "GDN"], {"side": 7}),
        ("xload", "rota_buffer_sense", ["VDD", "VSS", "GLN", "GIN"], {}),
        ("xgrest", "rota_buffer_inv", ["VDD", "VSS", "GIN", "GREST"], {}),
        ("xtail", "rota_buffer_nor", ["VDD", "VSS", "EN", "GIN", "TAILN"], {}),
        ("xtailp", "rota_buffer_inv", ["VDD", "VSS", "TAILN", "TAILP"], {}),
        ("xcsrest", "rota_buffer_inv", ["VDD", "VSS", "TAILP", "CSREST"], {}),
    ]),
    "rota_buffer_pair": (["VDD", "VSS", "INP", "FB", "VREST", "VBP", "DA", "DB", "TAILN", "TAILP", "CSREST", "GIN",
                          "GREST", "GLN", "GDN"], [
        ("xmtail1", "pmos", "tail", "VBP", "VDD", "VDD", 2, 2, 1),
        ("xmtail2", "pmos", "tail", "VBP", "VDD", "VDD", 2, 2, 1),
        ("xmtail3", "pmos", "tail", "VBP", "VDD", "VDD", 2, 2, 1),
        ("xmsteer", "pmos", "source", "TAILN", "tail", "VDD", 2, 0.25, 1),
        ("xmdump", "pmos", "VSS", "TAILP", "tail", "VDD", 2, 0.25, 1),
        ("xma", "pmos", "pda", "gatea", "source", "source", 60, 1, 6),
        ("xmb", "pmos", "pdb", "gateb", "source", "source", 60, 1, 6),
        ("xmina", "nmos", "gatea", "GIN", "FB", "VSS", 0.5, 0.13, 1),
        ("xminb", "nmos", "gateb", "GIN", "INP", "VSS", 0.5, 0.13, 1),
        ("xmresta", "nmos", "gatea", "GREST", "VREST", "VSS", 0.5, 0.13, 1),
        ("xmrestb", "nmos", "gateb", "GREST", "VREST", "VSS", 0.5, 0.13, 1),
        ("xmrestcs", "nmos", "source", "CSREST", "VREST", "VSS", 0.5, 4, 1),
        ("xmloada", "pmos", "DA", "GLN", "pda", "pda", 2.5, 0.75, 1),
        ("xmloadb", "pmos", "DB", "GLN", "pdb", "pdb", 2.5, 0.75, 1),
        ("xmdumpa", "pmos", "VSS", "GDN", "pda", "pda", 2.5, 0.75, 1),
        ("xmdumpb", "pmos", "VSS", "GDN", "pdb", "pdb", 2.5, 0.75, 1),
    ]),
    "rota_buffer_amp": (["VDD", "VSS", "VBP", "DA", "DB", "OUT", "FB"], [
        ("xmla", "nmos", "DA", "DA", "VSS", "VSS", 12, 1, 2),
        ("xmlb", "nmos", "DB", "DA", "VSS", "VSS", 12, 1, 2),
        ("xm2", "nmos", "OUT", "DB", "VSS", "VSS", 144, 1, 24),
        ("xmp2", "pmos", "OUT", "VBP", "VDD", "VDD", 40, 2, 20),
        ("xrzero", "rppd", "DB", "miller", "VSS", 0.5, 5.8),
        ("xcmiller", "cmim", "miller", "OUT", 32, 32),
        ("xrtop", "rppd", "OUT", "FB", "VSS", 0.5, 57.5),
        ("xrbottom", "rppd", "FB", "VSS", "VSS", 0.5, 57.5),
        ("xctop", "cmim", "OUT", "FB", 36, 36),
        ("xcbottom", "cmim", "FB", "VSS", 36, 36),
    ]),
}

TOP = "rota_buffer"
PORTS = ["VDD", "VSS", "INP", "OUT", "VREST", "IB", "EN0", "EN1", "EN2", "EN3"]
INSTANCES = [("xbias", "rota_buffer_bias", ["VDD", "VSS", "IB", "VBP", "vbn_driver", "vbp_driver"])]
for index in range(4):
    INSTANCES.append((f"xdriver{index}", "rota_buffer_driver",
                      ["VDD", "VSS", f"EN{index}", "vbn_driver", "vbp_driver", f"tailn{index}", f"tailp{index}",
                       f"csrest{index}", f"gin{index}", f"grest{index}", f"gl{index}", f"gd{index}"]))
for index in range(4):
    INSTANCES.append((f"xpair{index}", "rota_buffer_pair",
                      ["VDD", "VSS", "INP", "FB", "VREST", "VBP", "DA", "DB", f"tailn{index}", f"tailp{index}",
                       f"csrest{index}", f"gin{index}", f"grest{index}", f"gl{index}", f"gd{index}"]))
INSTANCES.append(("xamp", "rota_buffer_amp", ["VDD", "VSS", "VBP", "DA", "DB", "OUT", "FB"]))

# Layers (number, datatype) of the kit
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
VMIM = (129, 0)
PIN_PURPOSE = 2
TEXT_PURPOSE = 25

# Drawing rules used by the script
GRID = 0.005
COLUMN = 0.5            # source or drain diffusion between two gates
CONT_SIZE = 0.16
CONT_PITCH = 0.34
VIA_SIZE = 0.19
TAP_WIDTH = 0.4
PART_GAP = 0.6
WELL_GAP = 2.0          # covers NW.b1 (1.8) between wells of different nets
SAME_WELL_GAP = 0.8     # covers NW.b (0.62)
PASSIVE_GAP = 1.0
TRACK_WIDTH = 0.2
TRACK_PITCH = 0.55
TRACK_SPACE = 0.35
ROW_WIDTH = 200.0
SPINE_PITCH = 0.7
SPINE_GUARD = 3.0
WIDE_STRIP = 15.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# Stages of a driver row from the left, output stages first
# The load ramp sits beside the sense inverter on its output, and each NAND beside its ramp,
# so that the load and dump ramps carry about equal wiring.
DRIVER_ORDER = ["xcsrest", "xtailp", "xtail", "xgrest", "xload", "xgl", "xglnand", "xgd", "xgdnand", "xd3", "xd1"]

# Net classes for spacing and shielding
QUIET_NETS = {"DA", "DB", "FB", "INP", "OUT", "xamp.miller"}
BIAS_NETS = {"VREST", "VBP", "IB"}
TRACK_GROUPS = ["supply", "quiet", "bias", "gate", "pair0", "pair1", "pair2", "pair3", "driver"]


def net_class(net):
    if net in ("VDD", "VSS"):
        return "supply"
    if net in QUIET_NETS:
        return "quiet"
    if net in BIAS_NETS:
        return "bias"
    if re.fullmatch(r"xpair\d\.gate[ab]", net):
        return "gate"
    if net.startswith("xpair"):
        return net.split(".")[0][1:]
    return "driver"


class Part:
    """Shapes of one placed piece in its own coordinates, with the strap start of every terminal."""

    def __init__(self, name, kind="", well=""):
        self.name = name
        self.kind = kind
        self.well = well
        self.shapes = []
        self.pins = []

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def pin(self, net, x, y, level):
        self.pins.append((net, snap(x), snap(y), level))

    def bbox(self):
        return (min(s[1] for s in self.shapes), min(s[2] for s in self.shapes),
                max(s[3] for s in self.shapes), max(s[4] for s in self.shapes))


# Netlist flattening
def resolve(value, params):
    return float(params[value]) if isinstance(value, str) else float(value)


def flatten():
    devices = []

    def walk(path, subckt, nets, params):
        ports, lines = SUBCIRCUITS[subckt]
        local = dict(zip(ports, nets))

        def net(name):
            return local.get(name, f"{path}.{name}")

        for line in lines:
            name, kind = line[0], line[1]
            full = f"{path}.{name}"
            if kind in ("nmos", "pmos"):
                _, _, d, g, s, b, w, length, ng = line
                devices.append({"name": full, "kind": kind, "d": net(d), "g": net(g), "s": net(s), "b": net(b),
                                "w": float(w), "l": float(length), "ng": int(ng)})
            elif kind == "rppd":
                _, _, a, b, bulk, w, length = line
                devices.append({"name": full, "kind": kind, "a": net(a), "b": net(b), "w": w, "l": length})
            elif kind == "cmim":
                _, _, top, bottom, w, length = line
                devices.append({"name": full, "kind": kind, "top": net(top), "bottom": net(bottom),
                                "w": resolve(w, params), "l": resolve(length, params)})
            else:
                _, inner, inner_nets, inner_params = line
                walk(full, inner, [net(n) for n in inner_nets], {**params, **inner_params})

    for name, subckt, nets in INSTANCES:
        walk(name, subckt, nets, {})
    return devices


# Transistor strip
def mos_strip(name, kind, columns, gates, finger_width, length, body):
    """Fingers in one diffusion, a body tap on the left, gates joined by poly bars above and below."""
    part = Part(name, kind, body if kind == "pmos" else "")
    pitch = COLUMN + length
    width = len(columns) * COLUMN + len(gates) * length
    part.box(ACTIV, 0, 0, width, finger_width)

    # draw the source and drain columns
    count = max(1, int((finger_width - 0.14 - CONT_SIZE) / CONT_PITCH + 1e-6) + 1)
    span = (count - 1) * CONT_PITCH + CONT_SIZE
    first = (finger_width - span) / 2
    metal_bottom = min(first - 0.05, finger_width / 2 - 0.25)
    metal_top = max(first + span + 0.05, finger_width / 2 + 0.25)

    def contact_column(center, net):
        for index in range(count):
            y = first + index * CONT_PITCH
            part.box(CONT, center - CONT_SIZE / 2, y, center + CONT_SIZE / 2, y + CONT_SIZE)
        part.box(METAL1, center - 0.13, metal_bottom, center + 0.13, metal_top)
        via = metal_top - 0.05 - VIA_SIZE
        part.box(VIA1, center - VIA_SIZE / 2, via, center + VIA_SIZE / 2, via + VIA_SIZE)
        part.pin(net, center, via - 0.05, "m2")

    for index, net in enumerate(columns):
        contact_column(index * pitch + COLUMN / 2, net)

    # join the gates on their bars
    top_net = gates[0]
    bottom_nets = {net for net in gates if net != top_net}
    assert len(bottom_nets) <= 1, name
    top_bar = (finger_width + 0.4, finger_width + 0.7)
    bottom_bar = (-0.7, -0.4)
    for index, net in enumerate(gates):
        x0 = index * pitch + COLUMN
        if net == top_net:
            part.box(GATPOLY, x0, -0.18, x0 + length, top_bar[1])
        else:
            part.box(GATPOLY, x0, bottom_bar[0], x0 + length, finger_width + 0.18)

    def gate_contact(net, x, bar, gate_indices):
        start = min(index * pitch + COLUMN for index in gate_indices)
        middle = (bar[0] + bar[1]) / 2
        part.box(GATPOLY, start, bar[0], x + 0.15, bar[1])
        part.box(CONT, x - CONT_SIZE / 2, middle - CONT_SIZE / 2, x + CONT_SIZE / 2, middle + CONT_SIZE / 2)
        part.box(METAL1, x - 0.15, middle - 0.2, x + 0.15, middle + 0.2)
        part.box(VIA1, x - VIA_SIZE / 2, middle - VIA_SIZE / 2, x + VIA_SIZE / 2, middle + VIA_SIZE / 2)
        part.pin(net, x, middle - VIA_SIZE / 2 - 0.05, "m2")

    gate_contact(top_net, width + 0.35, top_bar, [i for i, n in enumerate(gates) if n == top_net])
    if bottom_nets:
        net = bottom_nets.pop()
        gate_contact(net, width + 1.0, bottom_bar, [i for i, n in enumerate(gates) if n == net])

    # add the body tap and the implants
    tap_height = max(finger_width, 0.5)
    tap_left = -0.5 - TAP_WIDTH
    part.box(ACTIV, tap_left, 0, -0.5, tap_height)
    tap_count = max(1, int((tap_height - 0.14 - CONT_SIZE) / CONT_PITCH + 1e-6) + 1)
    tap_span = (tap_count - 1) * CONT_PITCH + CONT_SIZE
    tap_first = (tap_height - tap_span) / 2
    center = tap_left + TAP_WIDTH / 2
    for index in range(tap_count):
        y = tap_first + index * CONT_PITCH
        part.box(CONT, center - CONT_SIZE / 2, y, center + CONT_SIZE / 2, y + CONT_SIZE)
    tap_metal_bottom = min(tap_first - 0.05, tap_height / 2 - 0.25)
    tap_metal_top = max(tap_first + tap_span + 0.05, tap_height / 2 + 0.25)
    part.box(METAL1, center - 0.13, tap_metal_bottom, center + 0.13, tap_metal_top)
    via = tap_metal_top - 0.05 - VIA_SIZE
    part.box(VIA1, center - VIA_SIZE / 2, via, center + VIA_SIZE / 2, via + VIA_SIZE)
    part.pin(body, center, via - 0.05, "m2")
    tap_bottom = 0

    # Add a tap row under a wide strip, because LU.a and LU.b want every part within 20 um of a tie.
    if width > WIDE_STRIP:
        assert not bottom_nets, name
        tap_bottom = -1.0
        part.box(ACTIV, tap_left, -1.0, width, -0.6)
        part.box(ACTIV, tap_left, -1.0, -0.5, 0)
        part.box(METAL1, center - 0.13, -0.93, center + 0.13, tap_metal_bottom)
        part.box(METAL1, center - 0.13, -0.93, width - 0.07, -0.67)
        x = center
        while x + CONT_SIZE / 2 <= width - 0.1:
            part.box(CONT, x - CONT_SIZE / 2, -0.88, x + CONT_SIZE / 2, -0.72)
            x += 0.5
    if kind == "nmos":
        part.box(PSD, tap_left - 0.1, tap_bottom - 0.1, -0.4, tap_height + 0.1)
        if tap_bottom:
            part.box(PSD, tap_left - 0.1, -1.1, width + 0.1, -0.5)
    else:
        part.box(PSD, -0.3, -0.3, width + 0.3, finger_width + 0.3)
        part.box(NWELL, tap_left - 0.4, tap_bottom - 0.4, width + 0.4, max(finger_width, tap_height) + 0.4)
    return part


def mos_device(device):
    fingers = device["ng"]
    columns = [device["s"] if index % 2 == 0 else device["d"] for index in range(fingers + 1)]
    return mos_strip(device["name"], device["kind"], columns, [device["g"]] * fingers,
                     device["w"] / fingers, device["l"], device["b"])


# Poly resistor, drawn as the kit's rppd cell with b=0
def rppd(device):
    part = Part(device["name"], "rppd")
    width, length = device["w"], device["l"]
    part.box(GATPOLY, 0, -0.43, width, length + 0.43)
    part.box(POLYRES, 0, 0, width, length)
    part.box(SALBLOCK, -0.2, 0, width + 0.2, length)
    part.box(PSD, -0.18, -0.61, width + 0.18, length + 0.61)
    part.box(EXTBLOCK, -0.18, -0.61, width + 0.18, 0)
    part.box(EXTBLOCK, -0.2, 0, width + 0.2, length)
    part.box(EXTBLOCK, -0.18, length, width + 0.18, length + 0.61)
    part.box(CONT, 0.07, -0.36, width - 0.07, -0.2)
    part.box(CONT, 0.07, length + 0.2, width - 0.07, length + 0.36)

    # lead the top head up and the bottom head out to the right
    part.box(METAL1, 0.02, length + 0.13, width - 0.02, length + 0.43)
    part.box(VIA1, width / 2 - VIA_SIZE / 2, length + 0.185, width / 2 + VIA_SIZE / 2, length + 0.375)
    part.pin(device["a"], width / 2, length + 0.135, "m2")
    part.box(METAL1, 0.02, -0.43, width + 0.8, -0.13)
    x = width + 0.6
    part.box(VIA1, x - VIA_SIZE / 2, -0.375, x + VIA_SIZE / 2, -0.185)
    part.pin(device["b"], x, -0.425, "m2")
    return part


def rppd_across(device):
    """The same resistor laid along a row, both heads led up."""
    part = Part(device["name"], "rppd")
    width, length = device["w"], device["l"]
    part.box(GATPOLY, -0.43, 0, length + 0.43, width)
    part.box(POLYRES, 0, 0, length, width)
    part.box(SALBLOCK, 0, -0.2, length, width + 0.2)
    part.box(PSD, -0.61, -0.18, length + 0.61, width + 0.18)
    part.box(EXTBLOCK, -0.61, -0.18, 0, width + 0.18)
    part.box(EXTBLOCK, 0, -0.2, length, width + 0.2)
    part.box(EXTBLOCK, length, -0.18, length + 0.61, width + 0.18)
    for x, net in ((-0.28, device["a"]), (length + 0.28, device["b"])):
        part.box(CONT, x - 0.08, 0.07, x + 0.08, width - 0.07)
        part.box(METAL1, x - 0.15, 0.02, x + 0.15, width - 0.02)
        part.box(VIA1, x - VIA_SIZE / 2, width / 2 - VIA_SIZE / 2, x + VIA_SIZE / 2, width / 2 + VIA_SIZE / 2)
        part.pin(net, x, width / 2 - VIA_SIZE / 2 - 0.05, "m2")
    return part


# MIM capacitor, drawn as the kit's cmim cell, top plate led out on TopMetal1
def cmim(device):
    part = Part(device["name"], "cmim")
    width, length = device["w"], device["l"]
    part.box(MIM, 0, 0, width, length)
    part.box(METAL5, -0.6, -0.6, width + 0.6, length + 0.6)
    part.box(TOPMETAL1, 0.35, 0.35, width - 0.35, length - 0.35)
    x = 0.77
    while x + 0.42 <= width - 0.77 + 1e-6:
        y = 0.77
        while y + 0.42 <= length - 0.77 + 1e-6:
            part.box(VMIM, x, y, x + 0.42, y + 0.42)
            y += 1.26
        x += 1.26

    # lead the top plate to an island of Metal5 above the bottom plate
    middle = width / 2
    island = length + 1.4
    part.box(TOPMETAL1, middle - 0.82, length - 0.35, middle + 0.82, island + 0.31 + 0.21 + 0.42)
    part.box(METAL5, middle - 0.31, island, middle + 0.31, island + 0.62)
    part.box(TOPVIA1, middle - 0.21, island + 0.1, middle + 0.21, island + 0.52)
    part.box(VIA4, middle - VIA_SIZE / 2, island + 0.215, middle + VIA_SIZE / 2, island + 0.405)
    part.box(METAL4, middle - 0.15, island + 0.165, middle + 0.15, island + 0.455)
    part.pin(device["top"], middle, island + 0.165, "m4")

    # take the bottom plate from its right margin
    x = width + 0.3
    y = length / 2
    part.box(VIA4, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)
    part.pin(device["bottom"], x, y - VIA_SIZE / 2 - 0.05, "m4")
    return part


# Common-centroid array of the input pairs
def input_array(devices, flipped):
    """One row of the array: pairs 0 to 3, or 3 to 0 mirrored, with a dummy at each end."""
    by_name = {device["name"]: device for device in devices}
    parts = []
    order = [3, 2, 1, 0] if flipped else [0, 1, 2, 3]
    for pair in order:
        a = by_name[f"xpair{pair}.xma"]
        b = by_name[f"xpair{pair}.xmb"]
        source = a["s"]
        columns = [a["d"], source, b["d"], source, a["d"], source, b["d"]]
        gates = [a["g"], b["g"], b["g"], a["g"], a["g"], b["g"]]
        if flipped:
            columns.reverse()
            gates.reverse()
        finger_width = a["w"] / a["ng"]
        parts.append(mos_strip(f"xpair{pair}.unit", "pmos", columns, gates, finger_width, a["l"], source))
    ends = (order[0], order[-1])
    dummies = []
    for pair in ends:
        source = by_name[f"xpair{pair}.xma"]["s"]
        finger_width = by_name[f"xpair{pair}.xma"]["w"] / by_name[f"xpair{pair}.xma"]["ng"]
        dummies.append(mos_strip(f"xpair{pair}.dummy", "pmos", [source, source], [source], finger_width,
                                 by_name[f"xpair{pair}.xma"]["l"], source))
    return [dummies[0]] + parts + [dummies[1]]


# Placement in rows with a routing channel above each
def gap(left, right):
    if "rppd" in (left.kind, right.kind) or "cmim" in (left.kind, right.kind):
        return PASSIVE_GAP if left.kind != "cmim" or right.kind != "cmim" else WELL_GAP
    if left.kind == right.kind == "pmos":
        return SAME_WELL_GAP if left.well == right.well else WELL_GAP
    return PART_GAP


class Floor:
    def __init__(self):
        self.rows = []

    def add_row(self, parts):
        self.rows.append(parts)

    def fill(self, parts, width=ROW_WIDTH):
        row, used = [], 0.0
        for part in parts:
            x0, _, x1, _ = part.bbox()
            if row and used + (x1 - x0) > width:
                self.rows.append(row)
                row, used = [], 0.0
            row.append(part)
            used += x1 - x0 + WELL_GAP
        if row:
            self.rows.append(row)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def via_box(cell, layer, x, y):
    rect(cell, layer, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)


def place_rows(floor):
    """Set the x of every part and return each row's parts with offsets and its pins."""
    rows = []
    for row in floor.rows:
        x, previous, placed, pins = 0.0, None, [], []
        for part in row:
            x0, y0, x1, _ = part.bbox()
            if previous is not None:
                x += gap(previous, part)
            dx = x - x0
            placed.append((part, dx, -y0))
            pins.extend((net, px + dx, py - y0, level) for net, px, py, level in part.pins)
            x += x1 - x0
            previous = part
        height = max(part.bbox()[3] - part.bbox()[1] for part in row)
        rows.append({"parts": placed, "pins": pins, "height": height, "width": x})
    return rows


def shortest(rows, net):
    """Spine position that adds the least track length over the rows of the net."""
    extents = []
    for row in rows:
        xs = [x for name, x, _, _ in row["pins"] if name == net]
        if xs:
            extents.append((min(xs), max(xs)))

    def added(x):
        return sum(max(0.0, x - high) + max(0.0, low - x) for low, high in extents)

    return min((x for extent in extents for x in extent), key=added)


def spine_space(net, other):
    """Keep spines of nets that swing at a hand-over away from spines of other classes."""
    classes = {net_class(net), net_class(other)}
    return SPINE_PITCH if len(classes) == 1 or "supply" in classes else SPINE_GUARD


def choose_spines(rows):
    """Give every net that spans rows a Metal4 spine near its pins, clear of other spines and capacitor straps."""
    spans = {}
    for index, row in enumerate(rows):
        for net, x, _, _ in row["pins"]:
            spans.setdefault(net, {"rows": set(), "xs": []})
            spans[net]["rows"].add(index)
            spans[net]["xs"].append(x)
    blocked = [[x for _, x, _, level in row["pins"] if level == "m4"] for row in rows]
    width = max(row["width"] for row in rows)
    placed = []
    spine_x = {}
    multi = [net for net, span in spans.items() if len(span["rows"]) > 1]
    for net in sorted(multi, key=lambda n: -(max(spans[n]["rows"]) - min(spans[n]["rows"]))):
        low, high = min(spans[net]["rows"]), max(spans[net]["rows"])
        centre = shortest(rows, net)
        for step in range(4000):
            x = snap(centre + (step + 1) // 2 * (1 if step % 2 else -1) * 0.35)
            if x < 0.5 or x > width:
                continue
            if any(abs(x - other) < spine_space(net, neighbour) and not (high < a or low > b)
                   for other, a, b, neighbour in placed):
                continue
            if any(abs(x - strap) < SPINE_PITCH for index in range(low, high + 1) for strap in blocked[index]):
                continue
            break
        else:
            raise RuntimeError(f"no room for the spine of {net}")
        placed.append((x, low, high, net))
        spine_x[net] = x
    return spans, spine_x


def pack_tracks(intervals):
    """Left-edge packing: nets whose extents do not meet share a track."""
    tracks, assigned = [], {}
    for net, (low, high) in sorted(intervals.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(tracks):
            if end + TRACK_SPACE <= low:
                tracks[index] = high
                assigned[net] = index
                break
        else:
            assigned[net] = len(tracks)
            tracks.append(high)
    return assigned, len(tracks)


def build(floor):
    cell = gdstk.Cell(TOP)
    rows = place_rows(floor)
    spans, spine_x = choose_spines(rows)

    y = 0.0
    track_y, track_extent, shield_y = {}, {}, []
    for index, row in enumerate(rows):
        # copy the shapes of the parts
        for part, dx, dy in row["parts"]:
            for layer, a, b, c, d in part.shapes:
                rect(cell, layer, a + dx, b + dy + y, c + dx, d + dy + y)

        # pack the tracks of the channel
        intervals = {}
        for net, x, _, _ in row["pins"]:
            low, high = intervals.get(net, (x, x))
            intervals[net] = (min(low, x), max(high, x))
        for net in intervals:
            low, high = intervals[net]
            if net in spine_x:
                low, high = min(low, spine_x[net]), max(high, spine_x[net])
            centre = (low + high) / 2
            intervals[net] = (min(low - 0.15, centre - 0.4), max(high + 0.15, centre + 0.4))
        channel = y + row["height"] + 0.8
        count, shields = 0, []
        for group in TRACK_GROUPS:
            members = {net: extent for net, extent in intervals.items() if net_class(net) == group}
            if not members:
                continue
            if count and group != "supply":
                shields.append(count)
                count += 1
            assigned, used = pack_tracks(members)
            for net, track in assigned.items():
                track_y[(index, net)] = channel + 0.3 + (count + track) * TRACK_PITCH
                track_extent[(index, net)] = intervals[net]
            count += used

        # Shield each group of tracks from the next with a track on VSS, which joins the VSS
        # spine, because the pair and driver nets swing at every hand-over.
        if shields:
            low = min(extent[0] for extent in intervals.values())
            high = max(extent[1] for extent in intervals.values())
            ground = spine_x["VSS"]
            low, high = min(low, ground - 0.3), max(high, ground + 0.3)
            for track in shields:
                ty = channel + 0.3 + track * TRACK_PITCH
                rect(cell, METAL3, low, ty - TRACK_WIDTH / 2, high, ty + TRACK_WIDTH / 2)
                via_box(cell, VIA3, ground, ty)
                shield_y.append(ty)

        # lead each terminal up to its track
        for net, px, py, level in row["pins"]:
            py += y
            ty = track_y[(index, net)]
            strap, via, half = (METAL2, VIA2, 0.1) if level == "m2" else (METAL4, VIA3, 0.15)
            rect(cell, strap, px - half, min(py, ty - 0.145), px + half, max(py + 0.3, ty + 0.145))
            via_box(cell, via, px, ty)
        for net, (low, high) in intervals.items():
            ty = track_y[(index, net)]
            rect(cell, METAL3, low, ty - TRACK_WIDTH / 2, high, ty + TRACK_WIDTH / 2)
            if net in spine_x:
                via_box(cell, VIA3, spine_x[net], ty)
        y = channel + 0.3 + count * TRACK_PITCH + 0.8

    # draw the spines on Metal4
    for net, x in spine_x.items():
        ys = [track_y[(index, net)] for index in spans[net]["rows"]] + (shield_y if net == "VSS" else [])
        rect(cell, METAL4, x - 0.15, min(ys) - 0.3, x + 0.15, max(ys) + 0.3)

    # label the ports on their spines, or else on their tracks
    for net in PORTS:
        index = min(spans[net]["rows"])
        ty = track_y[(index, net)]
        if net in spine_x:
            x, layer = spine_x[net], METAL4
        else:
            x, layer = track_extent[(index, net)][0] + 0.3, METAL3
        rect(cell, (layer[0], PIN_PURPOSE), x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
        cell.add(gdstk.Label(net, (x, ty), layer=layer[0], texttype=TEXT_PURPOSE))
    return cell


def main(target):
    devices = flatten()
    mos = [d for d in devices if d["kind"] in ("nmos", "pmos")]
    inputs = [d for d in mos if d["name"].endswith((".xma", ".xmb"))]
    floor = Floor()

    def block(prefix):
        return [d for d in devices if d["name"].startswith(prefix)]

    def draw(device):
        if device["kind"] == "cmim":
            return cmim(device)
        if device["kind"] == "rppd":
            return rppd(device) if device["l"] < 10 else rppd_across(device)
        return mos_device(device)

    # place the amplifier capacitors, the amplifier and the bias
    floor.fill([draw(d) for d in block("xamp") if d["kind"] == "cmim" or d["name"] == "xamp.xrzero"])
    floor.fill([draw(d) for d in block("xamp") + block("xbias")
                if d["kind"] in ("nmos", "pmos") or d["name"] in ("xamp.xrtop", "xamp.xrbottom")])

    def switches(pair):
        return [mos_device(d) for d in mos if d["name"].startswith(f"xpair{pair}.") and d not in inputs]

    def driver(pair):
        parts = []
        for stage in DRIVER_ORDER:
            parts.extend(draw(d) for d in reversed(block(f"xdriver{pair}.{stage}.")))
        return parts

    # place each pair's switches in a row beside its driver, around the input array
    # Every pair then has the same short route from its driver outputs to its switches, so the
    # ramps of the four pairs carry the same wiring. Pairs 1 and 0 sit below the array and
    # pairs 2 and 3 above it.
    for pair in (1, 0):
        floor.add_row(driver(pair))
        floor.add_row(switches(pair))
    floor.add_row(input_array(inputs, flipped=False))
    floor.add_row(input_array(inputs, flipped=True))
    for pair in (2, 3):
        floor.add_row(switches(pair))
        floor.add_row(driver(pair))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build(floor))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)
    print(f"wrote {target}: {len(mos)} transistors, {len(floor.rows)} rows")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/rota_buffer.gds")
