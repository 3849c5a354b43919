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
        ("xma", "pmos", "pda", "gatea", "source", "source", 80, 1, 8),
        ("xmb", "pmos", "pdb", "gateb", "source", "source", 80, 1, 8),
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
        ("xmla", "nmos", "DA", "DA", "SLA", "VSS", 36, 1.25, 4),
        ("xrla", "rppd", "SLA", "VSS", "VSS", 0.5, 28.75),
        ("xmlb", "nmos", "DB", "DA", "SLB", "VSS", 36, 1.25, 4),
        ("xrlb", "rppd", "SLB", "VSS", "VSS", 0.5, 28.75),
        ("xm2", "nmos", "OUT", "DB", "VSS", "VSS", 72, 1, 12),
        ("xmp2", "pmos", "OUT", "VBP", "VDD", "VDD", 40, 2, 20),
        ("xrzero", "rppd", "DB", "miller", "VSS", 0.5, 5.8),
        ("xcmiller", "cmim", "miller", "OUT", 44, 44),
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
SPINE_PITCH = 0.7
SPINE_GUARD = 3.0
WIDE_STRIP = 15.0
QUIET_SPACE = 1
TILE_MARGIN = 1.5       # half the space between two tiles, above WELL_GAP and the spine pitch


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# Rows of a pair from the bottom, "input" standing for the input strips and a tilde for a mirrored device
# The drain switches of the B side mirror those of the A side, so that each ramp lies beside a
# drain of either side.
PAIR_ROWS = [["xmrestcs", "input", "xmina", "xmresta", "xmrestb", "xminb"],
             ["xmtail1", "xmtail2", "xmdump", "xmloada", "xmdumpa", "~xmdumpb", "~xmloadb", "xmsteer", "xmtail3"]]
INPUTS = ["xma", "xmb"]

# Stages of a driver in rows from the pair rows up, reversed stages marked with a minus
# The two ramps sit mirrored on either side of the sense inverter, so that the load and dump
# ramps carry about equal wiring, and the first row sets the width of the tile.
DRIVER_ROWS = [["xgl", "xload", "-xgd"], ["xglnand", "xgdnand", "xgrest", "xtail", "xtailp", "xcsrest", "xd3", "xd1"]]

# Order of the devices of a stage, where it differs from the schematic
# The ramp capacitor sits between the two starve devices on the ramp node.
STAGE_ORDER = ["xmp", "xmp_starve", "xcramp", "xmn_starve", "xmn"]

# Nets of the first tile that must carry equal wiring, matched by their drawn length
MATCHED = [("gl0", "gd0"), ("xpair0.pda", "xpair0.pdb"), ("xpair0.gatea", "xpair0.gateb")]
MATCH_ATTEMPTS = 6
MATCH_TOLERANCE = 0.5

# Net classes for spacing and shielding
QUIET_NETS = {"DA", "DB", "FB", "INP", "OUT", "xamp.miller", "xamp.SLA", "xamp.SLB"}
BIAS_NETS = {"VREST", "VBP", "IB"}
DRIVER_BIAS_NETS = {"vbn_driver", "vbp_driver"}
TRACK_GROUPS = ["supply", "drain", "ramp", "gate", "source", "quiet", "bias", "driver_bias", "driver"]


def net_class(net):
    if net in ("VDD", "VSS"):
        return "supply"
    if net in QUIET_NETS:
        return "quiet"
    if net in BIAS_NETS:
        return "bias"
    if net in DRIVER_BIAS_NETS:
        return "driver_bias"
    if re.fullmatch(r"xpair\d\.gate[ab]", net):
        return "gate"
    if re.fullmatch(r"xpair\d\.pd[ab]", net):
        return "drain"
    if net.startswith("xpair"):
        return "source"
    if re.fullmatch(r"g[ld]\d", net):
        return "ramp"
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

    def mirrored(self):
        """The same piece mirrored left to right."""
        part = Part(self.name, self.kind, self.well)
        part.shapes = [(layer, -x1, y0, -x0, y1) for layer, x0, y0, x1, y1 in self.shapes]
        part.pins = [(net, -x, y, level) for net, x, y, level in self.pins]
        return part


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


# Input row of one pair
def input_strips(a, b, kind="pmos", body=None):
    """The A and B fingers of one pair as strips mirrored about the row's centre, with a dummy at each end.
    The body taps go to the common source unless body names another net."""
    fingers = int(a["ng"])
    if fingers % 2 or (b["ng"], b["w"], b["l"], b["s"]) != (a["ng"], a["w"], a["l"], a["s"]):
        raise ValueError(f"{a['name']} and {b['name']} need equal sizes and an even finger count")
    source, finger_width, length = a["s"], a["w"] / fingers, a["l"]
    body = body or source

    # Alternate the drain columns, so that each half of the row holds half of the A and B fingers.
    # The second half is the first in reverse, so its top gate bar is on the other gate.
    drains = [a["d"] if index % 2 == 0 else b["d"] for index in range(fingers // 2 + 1)]
    columns = [drains[index // 2] if index % 2 == 0 else source for index in range(fingers + 1)]
    gates = [a["g"] if drains[(index + 1) // 2] == a["d"] else b["g"] for index in range(fingers)]

    # Split a half that would need a tap row into strips of an even finger count, because the
    # gate bars take the space below the strip that a tap row would use.
    most = max(2, int((WIDE_STRIP - COLUMN) / (COLUMN + length)) // 2 * 2)
    halves = [(start, min(start + most, fingers)) for start in range(0, fingers, most)]
    name = a["name"].rsplit(".", 1)[0]
    halves = [(columns[start:stop + 1], gates[start:stop]) for start, stop in halves]
    halves += [(cols[::-1], gs[::-1]) for cols, gs in reversed(halves)]
    strips = [mos_strip(f"{name}.input{index}", kind, cols, gs, finger_width, length, body)
              for index, (cols, gs) in enumerate(halves)]
    dummy = mos_strip(f"{name}.dummy", kind, [source, source], [source], finger_width, length, body)
    return [dummy] + strips + [dummy]


# Placement
def gap(left, right):
    if "rppd" in (left.kind, right.kind) or "cmim" in (left.kind, right.kind):
        return PASSIVE_GAP if left.kind != "cmim" or right.kind != "cmim" else WELL_GAP
    if left.kind == right.kind == "pmos":
        return SAME_WELL_GAP if left.well == right.well else WELL_GAP
    return PART_GAP


def fill_groups(groups, width):
    """Break a list of groups of parts into rows no wider than width, keeping each group whole
    where it fits in a row."""
    rows, row = [], []
    for group in groups:
        if row and place(row + group, 0.0)["right"] > width:
            rows.append(row)
            row = []
        for part in group:
            if row and place(row + [part], 0.0)["right"] > width:
                rows.append(row)
                row = []
            row.append(part)
    if row:
        rows.append(row)
    return rows


def place(parts, origin, spacing=None):
    """Set the x of every part from origin and return the row's parts with offsets and its pins."""
    x, previous, placed, pins = origin, None, [], []
    for part in parts:
        x0, y0, x1, _ = part.bbox()
        if previous is not None:
            x += (spacing or gap)(previous, part)
        dx = x - x0
        placed.append((part, dx, -y0))
        pins.extend((net, px + dx, py - y0, level) for net, px, py, level in part.pins)
        x += x1 - x0
        previous = part
    height = max(part.bbox()[3] - part.bbox()[1] for part in parts)
    return {"parts": placed, "pins": pins, "height": height, "right": x}


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def via_box(cell, layer, x, y):
    rect(cell, layer, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)


# Spines
def shortest(rows, net):
    """Spine position that adds the least track length over the rows of the net."""
    extents = []
    for row in rows:
        xs = [x for name, x, _, _ in row if name == net]
        if xs:
            extents.append((min(xs), max(xs)))

    def added(x):
        return sum(max(0.0, x - high) + max(0.0, low - x) for low, high in extents)

    return min((x for extent in extents for x in extent), key=added)


def spine_space(net, other):
    """Keep spines of nets that swing at a hand-over away from spines of other classes."""
    classes = {net_class(net), net_class(other)}
    return SPINE_PITCH if len(classes) == 1 or "supply" in classes else SPINE_GUARD


def choose_spines(rows, nets, low_x, high_x, placed, raised=()):
    """Give each net a Metal4 spine near its pins, inside low_x to high_x, clear of other spines,
    capacitor straps and the via stacks of raised nets. rows holds the pins of each row, and placed
    the spines already drawn."""
    spans = {}
    for index, row in enumerate(rows):
        for net, _, _, _ in row:
            spans.setdefault(net, set()).add(index)
    blocked = [[x for net, x, _, level in row if level == "m4" or net in raised] for row in rows]
    spine_x = {}
    for net in sorted(nets, key=lambda n: -(max(spans[n]) - min(spans[n]))):
        low, high = min(spans[net]), max(spans[net])
        centre = shortest(rows, net)
        for step in range(4000):
            x = snap(centre + (step + 1) // 2 * (1 if step % 2 else -1) * 0.35)
            if x < low_x or x > high_x:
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
    return spine_x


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


def extent(xs, spine=None):
    """Track extent over the given pins and spine, at least 0.8 um long."""
    low, high = min(xs), max(xs)
    if spine is not None:
        low, high = min(low, spine), max(high, spine)
    centre = (low + high) / 2
    return min(low - 0.15, centre - 0.4), max(high + 0.15, centre + 0.4)


# Floorplan
def tile_parts(devices, pair):
    """Rows of one pair's tile from the bottom: the pair rows, then its driver."""
    by_name = {device["name"]: device for device in devices}
    prefix, driver = f"xpair{pair}.", f"xdriver{pair}."
    own = [d for d in devices if d["name"].startswith(prefix) and d["kind"] in ("nmos", "pmos")]
    listed = set(INPUTS).union(name.lstrip("~") for names in PAIR_ROWS for name in names)
    pair_rows, axes = [], []
    for names in PAIR_ROWS:
        row, axis = [], None
        for name in names:
            if name == "input":
                strips = input_strips(*(by_name[prefix + device] for device in INPUTS))
                axis = len(row) + len(strips) // 2
                row.extend(strips)
            elif prefix + name.lstrip("~") in by_name:
                part = mos_device(by_name[prefix + name.lstrip("~")])
                if name.startswith("~") and axis is None:
                    axis = len(row)
                row.append(part.mirrored() if name.startswith("~") else part)
        pair_rows.append(row)
        axes.append(axis)
    pair_rows[-1].extend(mos_device(d) for d in own if d["name"][len(prefix):] not in listed)

    # Indent the pair rows so that their mirror axes line up, which keeps the A and B routes alike.
    centres = []
    for row, axis in zip(pair_rows, axes):
        placed = place(row, 0.0)["parts"]
        if axis is not None:
            before, after = placed[axis - 1], placed[axis]
            centres.append((before[0].bbox()[2] + before[1] + after[0].bbox()[0] + after[1]) / 2)
        else:
            centres.append(None)
    known = [centre for centre in centres if centre is not None]
    indents = [max(known) - centre if centre is not None else 0.0 for centre in centres]

    def order(device):
        last = device["name"].rsplit(".", 1)[1]
        return STAGE_ORDER.index(last) if last in STAGE_ORDER else len(STAGE_ORDER)

    # keep the inner stages of a stage together where they fit in a row
    driver_rows, listed = [], set()
    for names in DRIVER_ROWS:
        groups = []
        for name in names:
            stage = name.lstrip("-")
            inner = {}
            for device in devices:
                if device["name"].startswith(f"{driver}{stage}."):
                    key = device["name"][len(driver) + len(stage) + 1:].split(".")[0]
                    inner.setdefault(key, []).append(device)
            inner = [[draw(device) for device in sorted(group, key=order)] for group in inner.values()]
            if name.startswith("-"):
                inner = [group[::-1] for group in inner[::-1]]
            groups.extend(inner)
            listed.add(stage)
        driver_rows.append(groups)
    driver_rows[-1].extend([draw(d)] for d in devices if d["name"].startswith(driver)
                           and d["name"][len(driver):].split(".")[0] not in listed)
    width = max([place(row, indent)["right"] for row, indent in zip(pair_rows, indents)]
                + [place(sum(driver_rows[0], []), 0.0)["right"]])
    rows = list(pair_rows)
    for groups in driver_rows:
        rows.extend(fill_groups(groups, width))
    return rows, indents + [0.0] * (len(rows) - len(pair_rows))


def draw(device):
    if device["kind"] == "cmim":
        return cmim(device)
    if device["kind"] == "rppd":
        return rppd(device) if device["l"] < 10 else rppd_across(device)
    return mos_device(device)


def floorplan(devices):
    """The four pair tiles side by side, with the amplifier and bias below and the shared nets'
    spines in a column on the left."""
    tiles, indents = zip(*(tile_parts(devices, pair) for pair in range(4)))
    inner = max(place(row, indent)["right"] for row, indent in zip(tiles[0], indents[0]))
    pitch = snap(inner + 2 * TILE_MARGIN)
    tile_nets = [{net for row in tile for part in row for net, _, _, _ in part.pins} for tile in tiles]
    amp = [d for d in devices if not re.match(r"x(pair|driver)\d\.", d["name"])]
    amp_nets = set()
    for device in amp:
        amp_nets.update(value for key, value in device.items() if key in ("d", "g", "s", "b", "a", "top", "bottom"))
    shared = {net for net in tile_nets[0] if net in amp_nets or all(net in nets for nets in tile_nets)}
    return tiles, indents[0], pitch, shared, amp


def layout(devices):
    tiles, indents, pitch, shared, amp = floorplan(devices)
    tile_rows = len(tiles[0])

    # place the amplifier and bias rows, capacitors first
    capacitors = [[draw(d)] for d in amp if d["kind"] == "cmim" or (d["kind"] == "rppd" and d["l"] < 10)]
    others = [[draw(d)] for d in amp if d["kind"] in ("nmos", "pmos") or (d["kind"] == "rppd" and d["l"] >= 10)]
    width = 4 * pitch - 2 * TILE_MARGIN
    amp_parts = fill_groups(capacitors, width) + fill_groups(others, width)

    # side column of the shared spines
    rows_nets = [{net for part in row for net, _, _, _ in part.pins} for row in amp_parts]
    rows_nets += [{net for part in row for net, _, _, _ in part.pins} for row in tiles[0]]
    side = sorted((net for net in shared if sum(net in nets for nets in rows_nets) > 1 or net == "VSS"),
                  key=lambda net: (TRACK_GROUPS.index(net_class(net)) if net not in ("VDD", "VSS") else 99, net))
    side_x, x, previous = {}, 0.5, None
    for net in side:
        if previous is not None:
            x += spine_space(previous, net)
        side_x[net] = snap(x)
        previous = net
    left = snap(x + SPINE_GUARD)
    right = left + 4 * pitch

    # place every row
    rows = []
    for parts in amp_parts:
        row = place(parts, left + TILE_MARGIN)
        row.update(kind="amp")
        rows.append(row)
    for index in range(tile_rows):
        placed = [place(tile[index], left + pair * pitch + TILE_MARGIN + indents[index])
                  for pair, tile in enumerate(tiles)]
        names = [{} for _ in tiles]
        for pair, row in enumerate(placed):
            for (net, x, y, level), (net0, x0, y0, level0) in zip(row["pins"], placed[0]["pins"]):
                assert (snap(x - x0), y, level) == (snap(pair * pitch), y0, level0), (net, net0)
                assert names[pair].setdefault(net0, net) == net, (net0, net)
        rows.append({"kind": "tile", "parts": [p for row in placed for p in row["parts"]],
                     "pins": [p for row in placed for p in row["pins"]], "local": placed[0]["pins"],
                     "names": names, "height": placed[0]["height"], "right": placed[-1]["right"]})
    return rows, side_x, left, right, pitch, shared


def multi_row(row_pins, shared):
    """The nets other than the shared ones that have pins in more than one row."""
    spans = {}
    for index, pins in enumerate(row_pins):
        for net, _, _, _ in pins:
            if net not in shared:
                spans.setdefault(net, set()).add(index)
    return [net for net, rows in spans.items() if len(rows) > 1]


def build(devices):
    cell = gdstk.Cell(TOP)
    rows, side_x, left, right, pitch, shared = layout(devices)
    first_tile = min(index for index, row in enumerate(rows) if row["kind"] == "tile")
    names = [{} for _ in range(4)]
    for row in rows[first_tile:]:
        for pair in range(4):
            names[pair].update(row["names"][pair])

    # choose the spines of the amplifier and of one tile, then repeat that tile's spines
    placed = [(x, 0, len(rows) - 1, net) for net, x in side_x.items()]
    amp_pins = [row["pins"] if row["kind"] == "amp" else [] for row in rows]
    spine_x = dict(side_x)
    spine_x.update(choose_spines(amp_pins, multi_row(amp_pins, shared), left, right, placed))
    tile_pins = [row["local"] if row["kind"] == "tile" else [] for row in rows]
    boundary = [(left + pair * pitch, first_tile, len(rows) - 1, "VSS") for pair in range(5)]
    raised = {net for net in shared if net_class(net) == "quiet"}
    local_x = choose_spines(tile_pins, multi_row(tile_pins, shared),
                            left + TILE_MARGIN, left + pitch - TILE_MARGIN, placed + boundary, raised)
    for pair in range(4):
        spine_x.update({names[pair][net]: x + pair * pitch for net, x in local_x.items()})

    # Route, then pad the shorter net of each matched couple until both have the same drawn length.
    pads = {}
    for attempt in range(MATCH_ATTEMPTS):
        plan = route(rows, side_x, left, right, pitch, shared, names, spine_x, pads)
        lengths = {net: wire_length(rows, plan, spine_x, net) for couple in MATCHED for net in couple}
        worst = max(abs(lengths[a] - lengths[b]) for a, b in MATCHED)
        if worst < MATCH_TOLERANCE:
            break
        for a, b in MATCHED:
            if abs(lengths[a] - lengths[b]) >= MATCH_TOLERANCE:
                short = a if lengths[a] < lengths[b] else b
                pads[short] = pads.get(short, 0.0) + abs(lengths[a] - lengths[b])
    else:
        raise RuntimeError(f"matched nets still differ by {worst:.1f} um after {MATCH_ATTEMPTS} attempts")
    for a, b in MATCHED:
        print(f"drawn length {a} {lengths[a]:.1f} um, {b} {lengths[b]:.1f} um")
    draw_cell(cell, rows, plan, side_x, spine_x, left, right, pitch, first_tile)
    return cell, len(rows)


def route(rows, side_x, left, right, pitch, shared, names, spine_x, pads):
    """Stack the rows and give every net a track in the channel above each row that it reaches."""
    y = 0.0
    plan = {"row_y": [], "track_y": {}, "track_extent": {}, "shields": [], "spans": {}, "raised": set()}
    track_y, track_extent = plan["track_y"], plan["track_extent"]
    top_row = {net: max(i for i, r in enumerate(rows) if any(p[0] == net for p in r.get("local", [])))
               for net in pads}
    for index, row in enumerate(rows):
        plan["row_y"].append(y)

        # find the extent of each track
        pins = row["local"] if row["kind"] == "tile" else row["pins"]
        xs = {}
        for net, x, _, _ in pins:
            xs.setdefault(net, []).append(x)
        if row["kind"] == "tile":
            xs.setdefault("VSS", [])
        intervals = {}
        for net, values in xs.items():
            if row["kind"] == "tile" and net in shared:
                intervals[net] = (min(side_x.get(net, left), left) - 0.15, right + 0.15)
            elif row["kind"] == "amp" and net in shared:
                intervals[net] = extent(values, side_x.get(net))
            else:
                intervals[net] = extent(values, spine_x.get(net))

        # Pad a net in the highest channel that it reaches, away from the input strips.
        for net, pad in pads.items():
            if net in intervals and index == top_row[net]:
                low, high = intervals[net]
                room = low - (left + TILE_MARGIN)
                intervals[net] = (low - min(pad, room), high + max(0.0, pad - room))

        # Pack the tracks class by class, each quiet net on its own. In a tile row the shared
        # nets come first in their class, and every tile takes the track plan of the first.
        channel = y + row["height"] + 0.8
        count, groups = 0, []
        for group in TRACK_GROUPS:
            members = {net: span for net, span in intervals.items() if net_class(net) == group}
            if group == "quiet":
                groups.extend({net: span} for net, span in sorted(members.items()))
            elif members:
                groups.append(members)
        for members in groups:
            if count and net_class(next(iter(members))) != "supply":
                plan["shields"].append((index, channel + 0.3 + count * TRACK_PITCH))
                count += 1
            if row["kind"] == "tile":
                for net in sorted(net for net in members if net in shared):
                    # Raise a quiet line that crosses every tile to Metal5, with an empty track on
                    # either side for its via stacks, because its length would load the first stage.
                    space = QUIET_SPACE if net_class(net) == "quiet" else 0
                    if space:
                        plan["raised"].add((index, net))
                    track_y[(index, net)] = channel + 0.3 + (count + space) * TRACK_PITCH
                    track_extent[(index, net)] = members.pop(net)
                    count += 1 + 2 * space
            assigned, used = pack_tracks(members)
            for net, track in assigned.items():
                copies = [(net, 0.0)]
                if row["kind"] == "tile":
                    copies = [(names[pair][net], pair * pitch) for pair in range(4)]
                for name, shift in copies:
                    track_y[(index, name)] = channel + 0.3 + (count + track) * TRACK_PITCH
                    track_extent[(index, name)] = (members[net][0] + shift, members[net][1] + shift)
            count += used
        for (row_index, net) in track_y:
            if row_index == index:
                plan["spans"].setdefault(net, set()).add(index)
        y = channel + 0.3 + count * TRACK_PITCH + 0.8
    return plan


def wire_length(rows, plan, spine_x, net):
    """Drawn length of a net's tracks, spine and straps, in um."""
    track_y, spans = plan["track_y"], plan["spans"][net]
    total = sum(high - low for (index, name), (low, high) in plan["track_extent"].items() if name == net)
    if net in spine_x:
        ys = [track_y[(index, net)] for index in spans]
        total += max(ys) - min(ys)
    for index, row in enumerate(rows):
        for name, _, py, _ in row["pins"]:
            if name == net:
                total += track_y[(index, net)] - (py + plan["row_y"][index])
    return total


def draw_cell(cell, rows, plan, side_x, spine_x, left, right, pitch, first_tile):
    track_y, track_extent, spans = plan["track_y"], plan["track_extent"], plan["spans"]
    for index, row in enumerate(rows):
        y = plan["row_y"][index]

        # copy the shapes of the parts
        for part, dx, dy in row["parts"]:
            for layer, a, b, c, d in part.shapes:
                rect(cell, layer, a + dx, b + dy + y, c + dx, d + dy + y)

        # Shield each group of tracks from the next with a track on VSS, because the pair and
        # driver nets swing at every hand-over. In a tile row the shields also join the VSS
        # spines between the tiles.
        shields = [ty for row_index, ty in plan["shields"] if row_index == index]
        if shields:
            low = min(span[0] for (row_index, _), span in track_extent.items() if row_index == index)
            high = max(span[1] for (row_index, _), span in track_extent.items() if row_index == index)
            low, high = min(low, side_x["VSS"] - 0.3), max(high, side_x["VSS"] + 0.3)
            joins = [side_x["VSS"]]
            if row["kind"] == "tile":
                low, high = min(low, left - 0.15), max(high, right + 0.15)
                joins += [left + pair * pitch for pair in range(5)]
            for ty in shields:
                rect(cell, METAL3, low, ty - TRACK_WIDTH / 2, high, ty + TRACK_WIDTH / 2)
                for x in joins:
                    via_box(cell, VIA3, x, ty)

        # lead each terminal up to its track, through a via stack to a raised line
        for net, px, py, level in row["pins"]:
            py += y
            ty = track_y[(index, net)]
            strap, via, half = (METAL2, VIA2, 0.1) if level == "m2" else (METAL4, VIA3, 0.15)
            rect(cell, strap, px - half, min(py, ty - 0.145), px + half, max(py + 0.3, ty + 0.145))
            via_box(cell, via, px, ty)
            if (index, net) in plan["raised"]:
                rect(cell, METAL3, px - 0.2, ty - 0.2, px + 0.2, ty + 0.2)
                via_box(cell, VIA3, px, ty)
                rect(cell, METAL4, px - 0.2, ty - 0.2, px + 0.2, ty + 0.2)
                via_box(cell, VIA4, px, ty)
        for (row_index, net), (low, high) in track_extent.items():
            if row_index != index:
                continue
            ty = track_y[(index, net)]
            raised = (index, net) in plan["raised"]
            rect(cell, METAL5 if raised else METAL3, low, ty - TRACK_WIDTH / 2, high, ty + TRACK_WIDTH / 2)
            if net in spine_x:
                via_box(cell, VIA4 if raised else VIA3, spine_x[net], ty)
            if net == "VSS" and row["kind"] == "tile":
                for pair in range(5):
                    via_box(cell, VIA3, left + pair * pitch, ty)

    # draw the spines on Metal4
    for net, x in spine_x.items():
        ys = [track_y[(index, net)] for index in spans[net]]
        if net == "VSS":
            ys += [ty for _, ty in plan["shields"]]
        rect(cell, METAL4, x - 0.15, min(ys) - 0.3, x + 0.15, max(ys) + 0.3)
    tile_vss = [track_y[(index, "VSS")] for index in range(first_tile, len(rows))]
    tile_vss += [ty for index, ty in plan["shields"] if index >= first_tile]
    for pair in range(5):
        x = left + pair * pitch
        rect(cell, METAL4, x - 0.15, min(tile_vss) - 0.3, x + 0.15, max(tile_vss) + 0.3)

    # label the ports on their spines, or else on their tracks
    for net in PORTS:
        index = min(spans[net])
        ty = track_y[(index, net)]
        if net in spine_x:
            x, layer = spine_x[net], METAL4
        else:
            x = track_extent[(index, net)][0] + 0.3
            layer = METAL5 if (index, net) in plan["raised"] else METAL3
        rect(cell, (layer[0], PIN_PURPOSE), x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
        cell.add(gdstk.Label(net, (x, ty), layer=layer[0], texttype=TEXT_PURPOSE))


def main(target):
    devices = flatten()
    cell, count = build(devices)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)
    transistors = sum(d["kind"] in ("nmos", "pmos") for d in devices)
    print(f"wrote {target}: {transistors} transistors, {count} rows")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/rota_buffer.gds")
