"""Simulation netlist of a drawn cell"""

import re
import sys
from pathlib import Path

HBT = "npn13g2"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge_fingers(lines):
    """The MOS lines with every set of parallel fingers written as one device of their total width.

    Magic writes each finger as a device of its own, 66 for the three PG sources of the core, 64
    for the amplifier's input pair and 375 fingers for the buffer's 275 devices, where the schematic
    has one device with ng, as LVS has after merging. Each PSP instance costs about as much in every
    Newton step as a whole device, and the split fingers of the core, its amplifier and the start-up
    made a rotate run at tt take 137 s against 105 s merged. Fingers are parallel when they share
    gate, bulk, length and the two nets of their diffusions in either order. The merged device
    carries the sum of their widths, their count as ng and the junction areas and perimeters of each
    net, and the kit's model then treats it as the schematic's multi-finger device. A shorted dummy
    is left out, as LVS drops it."""
    groups, merged, result = {}, 0, []
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[5].lower() not in MOS:
            result.append(line)
            continue
        drain, gate, source, bulk = words[1:5]
        if len({drain, gate, source, bulk}) == 1:
            continue
        values = dict(word.split("=", 1) for word in words[6:])
        if set(values) - {"ad", "as", "pd", "ps", "w", "l", "ng", "pre_layout"}:
            raise ValueError(f"cannot merge the device: {line}")
        key = (frozenset((drain, source)), gate, bulk, words[5], values["l"])
        if key not in groups:
            groups[key] = {"nets": (drain, gate, source, bulk), "area": {drain: 0.0, source: 0.0},
                           "perimeter": {drain: 0.0, source: 0.0}, "w": 0.0, "ng": 0}
            result.append(key)
        group = groups[key]
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] += number(values.get(area, "0"))
            group["perimeter"][net] += number(values.get(perimeter, "0"))
        group["w"] += number(values["w"])
        group["ng"] += int(values.get("ng", "1"))
        merged += 1

    # write each group where its first finger stood
    lines = []
    for index, item in enumerate(result):
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        drain, gate, source, bulk = group["nets"]
        area, perimeter = group["area"], group["perimeter"]
        if drain == source:
            area = {drain: area[drain] / 2}
            perimeter = {drain: perimeter[drain] / 2}
        lines.append(f"Xfingers{index} {drain} {gate} {source} {bulk} {item[3]} ad={area[drain]:.6g} "
                     f"pd={perimeter[drain]:.6g} as={area[source]:.6g} ps={perimeter[source]:.6g} "
                     f"w={group['w']:.6g} l={item[4]} ng={group['ng']} pre_layout=0")
    return lines, merged, len(groups)


def simulation_netlist(text, merge=True):
    """Magic's extraction of a cell, made fit to simulate.

    The kit's npn13G2 model cannot start Newton from a unit whose terminals all sit on one net,
    so the 40 dummies of the core's ring stall every operating point. They carry no current, and LVS
    drops them too, as it drops the dummy resistors, which go as well. selft is a model setting, not a drawn size, so the extraction leaves it at
    the model's default of 1, whose thermal network stalls at zero current and at cold. Magic
    also writes the body of every rppd unit as a net that only capacitors reach, held by a
    1e15 ohm resistor to ground. Those nodes, one for every unit and end dummy, and their coupling
    made each Newton step of the rotate bench about ten times slower, so each is merged into VSS,
    which keeps the load of its capacitors on every neighbour. With merge off the bodies stay as
    Magic wrote them, for a cell whose wiring is mostly the bodies' capacitance to the substrate.
    Merging would drop that capacitance, and signoff refuses a netlist with under half of Magic's."""
    lines = text.splitlines()
    floating = set()
    if merge:
        floating = {line.split()[1] for line in lines if re.match(r"Rfloat\S*\s+\S+\s+0\s+1e15\s*$", line)}
    result, dropped, kept, merged = [], 0, 0, 0
    for line in lines:
        words = line.split()
        if merge and words and words[0].startswith("Rfloat"):
            continue
        if len(words) > 4 and words[4].lower() == "rppd" and len(set(words[1:4])) == 1:
            dropped += 1
            continue
        if len(words) > 5 and words[5].lower() == HBT:
            if len(set(words[1:5])) == 1:
                dropped += 1
                continue
            if any(word.lower().startswith("selft=") for word in words[6:]):
                raise ValueError(f"the extraction already sets selft: {line}")
            line += " selft=0"
            kept += 1
        elif words and words[0].startswith("C") and len(words) == 4 and floating.intersection(words[1:3]):
            nets = ["VSS" if net in floating else net for net in words[1:3]]
            merged += 1
            if nets[0] == nets[1]:
                continue
            line = " ".join([words[0]] + nets + [words[3]])
        result.append(line)
    result, fingers, devices = merge_fingers(result)
    return "\n".join(result) + "\n", dropped, kept, len(floating), merged, (fingers, devices)


def main(cell, source, target, merge=True):
    text = Path(source).read_text()
    if not re.search(rf"^\.subckt {cell}\b", text, re.M):
        raise SystemExit(f"simulation_netlist: {source} holds no {cell} subcircuit")
    netlist, dropped, kept, floating, merged, (fingers, devices) = simulation_netlist(text, merge)
    Path(target).write_text(f"* {cell} for simulation, written by layout/simulation_netlist.py from Magic's extraction\n"
                            + netlist)
    bodies = f"{floating} floating nets merged into VSS with {merged} capacitors" if merge else "floating nets kept"
    print(f"simulation_netlist: wrote {target}: {kept} HBT units with selft=0, {dropped} shorted dummy HBTs and "
          f"resistors left out, {bodies}, {fingers} MOS fingers merged into {devices} devices")


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if argument != "--keep-floating"]
    if len(arguments) != 3:
        sys.exit("usage: simulation_netlist.py [--keep-floating] CELL EXTRACTED TARGET")
    main(*arguments, merge="--keep-floating" not in sys.argv[1:])
