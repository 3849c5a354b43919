"""Series resistor units of the schematics"""

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# (file, instance prefix, first net, last net, units, unit length in um, width in um, inner net prefix)
STRINGS = [
    ("rota_core.sp", "rs1", "VDD", "S1", 2, 34.94, 1, "s1r"),
    ("rota_core.sp", "rs2", "VDD", "S2", 2, 34.94, 1, "s2r"),
    ("rota_core.sp", "rs3", "VDD", "S3", 2, 34.94, 1, "s3r"),
    ("rota_core.sp", "rs4", "VDD", "S4", 11, 34.94, 1, "s4r"),
    ("rota_core.sp", "rs5", "VDD", "S5", 11, 34.94, 1, "s5r"),
    ("rota_core.sp", "rs6", "VDD", "S6", 11, 34.94, 1, "s6r"),
    ("rota_core.sp", "r2a", "VA", "VSS", 66, 5.275, 1, "r2a"),
    ("rota_core.sp", "r2b", "VB", "VSS", 66, 5.275, 1, "r2b"),
    ("rota_core.sp", "r1", "VB", "NQ2", 9, 5.275, 1, "r1"),
    ("rota_core.sp", "r4", "NREF", "VREF", 16, 5.275, 1, "r4"),
    ("rota_core.sp", "r3", "VREF", "VSS", 19, 5.275, 1, "r3"),
    ("rota_core.sp", "r4r", "NREST", "VREST", 16, 30.24, 1, "r4r"),
    ("rota_core.sp", "r3r", "VREST", "VSS", 19, 30.24, 1, "r3r"),
]


def lines(prefix, first, last, count, length, width, inner):
    digits = len(str(count))
    nets = [first] + [f"{inner}_{index}" for index in range(1, count)] + [last]
    return [f"x{prefix}_{index + 1:0{digits}d} {nets[index]} {nets[index + 1]} VSS rppd w={width:g}u l={length:g}u"
            for index in range(count)]


def rewrite(text, strings):
    """The schematic with the lines of every listed string typed afresh where the first stood."""
    for _, prefix, first, last, count, length, width, inner in strings:
        pattern = re.compile(rf"^x{prefix}_\d+ .*\n", re.MULTILINE)
        found = list(pattern.finditer(text))
        if not found:
            raise ValueError(f"no units of x{prefix} in the schematic")
        block = "\n".join(lines(prefix, first, last, count, length, width, inner)) + "\n"
        start = found[0].start()
        text = pattern.sub("", text[:start]) + block + pattern.sub("", text[start:])
    return text


def main(check):
    stale = []
    for name in sorted({entry[0] for entry in STRINGS}):
        path = HERE / name
        text = path.read_text()
        typed = rewrite(text, [entry for entry in STRINGS if entry[0] == name])
        if typed != text:
            stale.append(name)
            if not check:
                path.write_text(typed)
        print(f"units: {name} {'differs from its table' if typed != text else 'matches its table'}")
    if check and stale:
        sys.exit(f"units: {', '.join(stale)} not as typed by spice/units.py")


if __name__ == "__main__":
    main("--check" in sys.argv[1:])
