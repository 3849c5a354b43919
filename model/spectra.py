"""ngspice noise tables"""
import math
import pathlib
import re

import numpy as np

# Source names that ngspice gives to flicker generators: PSP (flicker), the r3_cmc
# body of rppd (body 1/f noise), plain resistors (1overf) and HBT (1overfbe, 1overfbep).
FLICKER_SOURCES = re.compile(r"flicker|1overf|1/f")


class TableError(Exception):
    pass


# rawfile

def read_raw(path):
    """Vector names and values of an ASCII rawfile of real vectors, in file order.

    Names may repeat (PSP lists two flicker sources under one name), so the vectors
    are kept as a list rather than a dictionary.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise TableError(f"{path}: missing, the simulation wrote no noise table")
    lines = path.read_text(errors="replace").splitlines()

    # header
    header = {}
    names = []
    index = 0
    while index < len(lines) and not lines[index].startswith("Values:"):
        line = lines[index]
        key, colon, value = line.partition(":")
        if colon and not line.startswith("\t"):
            header[key.strip()] = value.strip()
        if line.startswith("Variables:"):
            count = _header_count(path, header, "No. Variables")
            for offset in range(1, count + 1):
                fields = lines[index + offset].split("\t") if index + offset < len(lines) else []
                if len(fields) < 4:
                    raise TableError(f"{path}:{index + offset + 1}: variable {offset - 1} is not listed")
                names.append(fields[2])
            index += count
        index += 1
    if index >= len(lines):
        raise TableError(f"{path}: no 'Values:' section, the table is cut short")
    if header.get("Flags", "real") != "real":
        raise TableError(f"{path}: flags '{header['Flags']}', only real vectors are read")
    points = _header_count(path, header, "No. Points")
    if not names:
        raise TableError(f"{path}: no variables listed")

    # values, one point index and then one number per variable
    tokens = " ".join(lines[index + 1:]).split()
    width = len(names) + 1
    if len(tokens) != points * width:
        raise TableError(f"{path}: {len(tokens)} numbers where {points} points of {len(names)} vectors need {points * width}")
    try:
        table = np.array([float(token) for token in tokens]).reshape(points, width)
    except ValueError as error:
        raise TableError(f"{path}: not a number ({error})") from None
    if not np.all(np.isfinite(table)):
        raise TableError(f"{path}: a value is not finite")
    if np.any(table[:, 0] != np.arange(points)):
        raise TableError(f"{path}: the point indices are out of order")
    return names, table[:, 1:]


def _header_count(path, header, key):
    try:
        count = int(header[key])
    except (KeyError, ValueError):
        raise TableError(f"{path}: no valid '{key}' line") from None
    if count < 1:
        raise TableError(f"{path}: '{key}' is {count}")
    return count


class NoiseTable:
    """Output noise of one .noise sweep, with each noise source of each device."""

    def __init__(self, path, minimum_points=5):
        self.path = pathlib.Path(path)
        names, values = read_raw(self.path)
        if len(values) < minimum_points:
            raise TableError(f"{self.path}: {len(values)} points, too few to fit")
        self.names = names
        self.values = values
        self.frequency = self.vector("frequency")
        if np.any(self.frequency <= 0) or np.any(np.diff(self.frequency) <= 0):
            raise TableError(f"{self.path}: the frequency does not rise from above zero")
        self.output = self.vector("onoise_spectrum")
        self.input = self.vector("inoise_spectrum") if "inoise_spectrum" in names else None

    def vector(self, name):
        if name not in self.names:
            raise TableError(f"{self.path}: no vector '{name}'")
        return self.values[:, self.names.index(name)]

    def sources(self):
        """(device, source, density) for every noise source of every device.

        ngspice names a source onoise_DEVICE_SOURCE and also writes the device total as
        onoise_DEVICE, which is left out so that nothing counts twice.
        """
        device_names = set()
        candidates = [name for name in self.names if name.startswith("onoise_") and name != "onoise_spectrum"]
        for name in candidates:
            device_names.add(name[len("onoise_"):])
        listed = []
        for column, name in enumerate(self.names):
            if name not in candidates:
                continue
            path = name[len("onoise_"):]
            device = _owner(path, device_names)
            if device is None:
                continue
            listed.append((device, path[len(device) + 1:], self.values[:, column]))
        return listed

    def split(self, group_of=lambda device: "all"):
        """Flicker and white power density of each group of devices.

        The parts must add up to the output density, or the table is refused.
        """
        parts = {}
        total = np.zeros_like(self.output)
        for device, source, density in self.sources():
            kind = "flicker" if FLICKER_SOURCES.search(source) else "white"
            key = (group_of(device), kind)
            parts[key] = parts.get(key, 0) + density**2
            total = total + density**2
        mismatch = np.max(np.abs(np.sqrt(total) / self.output - 1))
        if not mismatch < 1e-3:
            raise TableError(f"{self.path}: the noise sources add up to {mismatch:.1%} off the output density")
        return parts

    def at(self, frequency, tolerance=1e-3):
        """Index of the sweep point at a frequency."""
        index = int(np.argmin(np.abs(np.log(self.frequency / frequency))))
        if abs(self.frequency[index] / frequency - 1) > tolerance:
            raise TableError(f"{self.path}: the sweep has no point at {frequency:g} Hz")
        return index


def _owner(path, device_names):
    """The device whose total is listed and of which path is a source, if any."""
    head = path
    while "_" in head:
        head = head.rsplit("_", 1)[0]
        if head in device_names:
            return head
    return None


# fits

def flicker_coefficient(frequency, density, low, high):
    """Mean of S(f) f over a band, in V^2, for a part that falls as 1/f."""
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 2:
        raise TableError(f"fewer than two sweep points between {low:g} and {high:g} Hz")
    return float(np.mean(density[band] * frequency[band]))


def white_level(frequency, density, low, high):
    """Mean of S(f) over a band, in V^2/Hz, for a part that is flat."""
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 2:
        raise TableError(f"fewer than two sweep points between {low:g} and {high:g} Hz")
    return float(np.mean(density[band]))


# netlist

class Element:
    def __init__(self, path, nets, model):
        self.path = path
        self.nets = nets
        self.model = model


def flatten(netlist, top):
    """Leaf elements of a subcircuit, each with its instance path and its nets.

    Instances of subcircuits defined in the netlist are expanded, and every other
    element is a leaf: kit devices (X lines whose model is not defined here) and
    plain R, C and M lines. Inner nets are named by path with underscores, as an
    extracted netlist names them, and every name is in lower case.
    """
    subcircuits = _subcircuits_with(netlist, top)
    leaves = {}
    _expand(subcircuits, top, (), None, leaves)
    return leaves


def ports(netlist, top):
    """Port names of a subcircuit, in lower case."""
    return list(_subcircuits_with(netlist, top)[top][1])


def _subcircuits_with(netlist, top):
    """The subcircuits of a netlist, which must define top."""
    subcircuits = _subcircuits(pathlib.Path(netlist))
    if top not in subcircuits:
        raise TableError(f"{netlist}: no subcircuit {top}")
    return subcircuits


def _subcircuits(path):
    if not path.exists():
        raise TableError(f"{path}: missing netlist")
    text = path.read_text(errors="replace")
    text = re.sub(r"\n\+", " ", text)
    subcircuits = {}
    current = None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            current = (fields[1].lower(), ports, [])
            subcircuits[current[0]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current[2].append([field.lower() for field in fields if "=" not in field])
    return subcircuits


def _expand(subcircuits, name, path, mapping, leaves):
    _, ports, lines = subcircuits[name]
    mapping = mapping or {port: port for port in ports}

    def net(local):
        if local in mapping:
            return mapping[local]
        if local in ("0", "gnd"):
            return local
        return "_".join(path + (local,))

    for fields in lines:
        instance = fields[0]
        kind = instance[0]
        if kind == "x":
            model = fields[-1]
            nodes = [net(node) for node in fields[1:-1]]
            if model in subcircuits:
                inner_ports = subcircuits[model][1]
                if len(inner_ports) != len(nodes):
                    raise TableError(f"{instance}: {len(nodes)} nodes for the {len(inner_ports)} ports of {model}")
                _expand(subcircuits, model, path + (instance,), dict(zip(inner_ports, nodes)), leaves)
                continue
            leaves[path + (instance,)] = Element(path + (instance,), nodes, model)
        elif kind in "rc":
            leaves[path + (instance,)] = Element(path + (instance,), [net(node) for node in fields[1:3]], kind)
        elif kind == "m":
            leaves[path + (instance,)] = Element(path + (instance,), [net(node) for node in fields[1:5]], fields[5])


def leaf_of(device, top_instance, leaves):
    """The leaf element that an ngspice device name belongs to.

    ngspice writes a device inside subcircuits as TYPE.X1.X2...NAME, where NAME is the
    device inside a kit subcircuit (nsg13_lv_pmos, nr1) or the netlist element itself.
    """
    parts = device.lower().split(".")
    if len(parts) < 3 or parts[1] != top_instance:
        return None
    inside = tuple(parts[2:])
    return leaves.get(inside[:-1]) or leaves.get(inside)


def db(ratio):
    return 10 * math.log10(ratio)
