"""Simulation netlist of a drawn cell"""

import re
import sys
from pathlib import Path

HBT = "npn13g2"


def simulation_netlist(text, merge=True):
    """Magic's extraction of a cell, made fit to simulate.

    The kit's npn13G2 model cannot start Newton from a unit whose terminals all sit on one net,
    so the 40 dummies of the core's ring stall every operating point. They carry no current, and LVS
    drops them too. selft is a model setting, not a drawn size, so the extraction leaves it at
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
    return "\n".join(result) + "\n", dropped, kept, len(floating), merged


def main(cell, source, target, merge=True):
    text = Path(source).read_text()
    if not re.search(rf"^\.subckt {cell}\b", text, re.M):
        raise SystemExit(f"simulation_netlist: {source} holds no {cell} subcircuit")
    netlist, dropped, kept, floating, merged = simulation_netlist(text, merge)
    Path(target).write_text(f"* {cell} for simulation, written by layout/simulation_netlist.py from Magic's extraction\n"
                            + netlist)
    bodies = f"{floating} floating nets merged into VSS with {merged} capacitors" if merge else "floating nets kept"
    print(f"simulation_netlist: wrote {target}: {kept} HBT units with selft=0, {dropped} shorted dummies left out, {bodies}")


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if argument != "--keep-floating"]
    if len(arguments) != 3:
        sys.exit("usage: simulation_netlist.py [--keep-floating] CELL EXTRACTED TARGET")
    main(*arguments, merge="--keep-floating" not in sys.argv[1:])
