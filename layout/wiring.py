"""Pair wiring of the extracted buffer"""

import argparse
import re
import sys
from pathlib import Path

PAIRS = 4
SPREAD_LIMIT = 5.0

# Net classes and the flat net name of pair k
CLASSES = [
    ("gate A", "xpair{k}_gatea"),
    ("gate B", "xpair{k}_gateb"),
    ("source", "xpair{k}_source"),
    ("tail", "xpair{k}_tail"),
    ("drain A", "xpair{k}_pda"),
    ("drain B", "xpair{k}_pdb"),
    ("load ramp", "gl{k}"),
    ("dump ramp", "gd{k}"),
]

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
ELEMENTS = "CDEFGHIJKLMQRSVWXYZ"


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """SPICE lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def wiring(path):
    """Total capacitance of every net from the capacitors of a flat netlist, in fF."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from error

    totals, capacitors, subcircuits = {}, 0, 0
    for number, line in logical_lines(text):
        fields = line.split()
        head = fields[0].upper()
        if head.startswith(".SUBCKT"):
            subcircuits += 1
            continue
        if head.startswith("."):
            continue
        if head[0] not in ELEMENTS:
            raise NetlistError(f"line {number}: cannot read '{line}'")
        if head[0] != "C":
            continue

        if len(fields) < 4:
            raise NetlistError(f"line {number}: capacitor with too few fields: '{line}'")
        try:
            femto = value(fields[3]) * 1e15
        except ValueError:
            raise NetlistError(f"line {number}: capacitor with no value: '{line}'") from None
        if femto < 0:
            raise NetlistError(f"line {number}: negative capacitor: '{line}'")
        capacitors += 1
        if fields[1] != fields[2]:
            for net in fields[1:3]:
                totals[net] = totals.get(net, 0.0) + femto
    if not subcircuits:
        raise NetlistError(f"{path}: no .subckt line")
    if not capacitors:
        raise NetlistError(f"{path}: no capacitors")
    return totals


def spread(values):
    """Largest over smallest, less one, in percent."""
    return (max(values) / min(values) - 1.0) * 100.0


def report(totals):
    """Rows of (class, values, spread) and the names of the nets that carry no capacitance."""
    rows, missing = [], []
    for label, pattern in CLASSES:
        names = [pattern.format(k=k) for k in range(PAIRS)]
        missing += [name for name in names if totals.get(name, 0.0) <= 0.0]
        values = [totals.get(name, 0.0) for name in names]
        rows.append((label, values, spread(values) if min(values) > 0 else None))
    return rows, missing


def main():
    parser = argparse.ArgumentParser(description="Wiring capacitance of each pair net class of the buffer")
    parser.add_argument("netlist", help="flat extracted netlist, for example build/extracted/rota_buffer.spice")
    arguments = parser.parse_args()
    print(f"reading {arguments.netlist}")
    try:
        totals = wiring(arguments.netlist)
    except NetlistError as error:
        print(f"ERROR {error}")
        return 2

    # print each class with its spread
    rows, missing = report(totals)
    print(f"{'class':10s}" + "".join(f"{f'pair {k}, fF':>13s}" for k in range(PAIRS)) + f"{'spread':>9s}")
    failures = 0
    for label, values, percent in rows:
        shown = f"{percent:8.2f}%" if percent is not None else f"{'none':>9s}"
        status = ""
        if percent is not None and percent > SPREAD_LIMIT:
            failures += 1
            status = f"  above {SPREAD_LIMIT:g}%"
        print(f"{label:10s}" + "".join(f"{v:13.2f}" for v in values) + shown + status)

    if missing:
        print(f"ERROR no wiring on {', '.join(missing)}")
        return 2
    if failures:
        print(f"FAIL {failures} of {len(rows)} classes spread above {SPREAD_LIMIT:g}%")
        return 1
    print(f"PASS every class within {SPREAD_LIMIT:g}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
