#!/usr/bin/env python3
"""Noise model bench"""
import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import noise  # noqa: E402
import spectra  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Sweep of every .noise run: 10 points a decade, so point 20 is 1 kHz
SWEEP = "dec 10 10 100k"
FIT_BAND = (10.0, 1000.0)
COMPARE_AT = 1000.0


class BenchError(Exception):
    pass


def say(message):
    print(f"model: {message}", flush=True)


# run environment

def environment():
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set, so this must run under signoff")
        values[key] = os.environ[key]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    values["STDCELLS"] = str(pathlib.Path(pdk_root) / STDCELLS)
    return values


def buffer_is_flat(netlist):
    """True when the buffer comes from its layout, where inner nets are flat."""
    text = pathlib.Path(netlist).read_text(errors="replace").lower()
    if ".subckt rota_buffer " not in text:
        raise BenchError(f"{netlist}: no subcircuit rota_buffer")
    return ".subckt rota_buffer_pair" not in text


def flat_names(text, instance):
    """Name the inner nets of a drawn cell as its extracted netlist does (x.a.b to x.a_b)."""
    pattern = re.compile(r"v\(" + re.escape(instance) + r"\.([a-z0-9_.]+)\)", re.IGNORECASE)
    return pattern.sub(lambda match: f"v({instance}.{match.group(1).replace('.', '_')})", text)


def inline_includes(text):
    """Text with every .include of a project file replaced by that file, as signoff does."""
    pattern = re.compile(r"^\.include \$ROOT/(\S+)\s*$", re.MULTILINE | re.IGNORECASE)

    def expand(match):
        path = ROOT / match.group(1)
        if not path.is_file():
            raise BenchError(f"{path}: included file is missing")
        return inline_includes(path.read_text()).rstrip("\n")

    return pattern.sub(expand, text)


def statements(text):
    """SPICE statements with their continuation lines joined."""
    return re.sub(r"\n\+", " ", text).splitlines()


# decks

def write_ip_deck(folder, env, flat):
    # Rename the buffer's nets in a copy of rota_analog with its guesses inlined, because
    # signoff rewrites inner net names only in the decks that it runs itself.
    analog = inline_includes((ROOT / "spice/rota_analog.sp").read_text())
    if flat:
        analog = flat_names(analog, "xbuffer")

    # Read the buffer's bias current through an ammeter on IB_BUF, because the devices of an
    # extracted core are renumbered.
    core = "xcore VDD VSS PG VA VB VREF VREST IB_AMP IB_BUF rota_core"
    if core not in analog:
        raise BenchError("rota_analog.sp has no core instance with the expected nets")
    analog = analog.replace(core, core.replace("IB_BUF rota_core", "ib_core rota_core") + "\nvib ib_core IB_BUF 0")
    (folder / "rota_analog.sp").write_text(analog)
    deck = f"""* rota model, whole IP frozen on pair 0
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {env['STDCELLS']}
.include rota_analog.sp

vdd vdd 0 dc {{vdd}} ac 1
xtie0 en0 vdd 0 sg13g2_tiehi
xtie1 en1 vdd 0 sg13g2_tielo
xtie2 en2 vdd 0 sg13g2_tielo
xtie3 en3 vdd 0 sg13g2_tielo
xdut vdd 0 vout en0 en1 en2 en3 rota_analog
cload vout 0 5p

.control
set filetype=ascii
op
let vref_op = v(xdut.vref)
let vrest_op = v(xdut.vrest)
let va_op = v(xdut.va)
let idd_op = -i(vdd)
let ib_op = v.xdut.vib#branch
let op_ok = (vref_op gt 0.25) and (vref_op lt 0.35) and (va_op gt 0.5) and (va_op lt 0.95) and (idd_op gt 50e-6) and (idd_op lt 400e-6)
if op_ok
  echo "operating point vref = $&vref_op"
  echo "operating point vrest = $&vrest_op"
  echo "operating point ib_buf = $&ib_op"
  * output of the whole IP, then the core at VREF in place
  noise v(vout) vdd {SWEEP}
  setplot noise1
  write ip_output.raw onoise_spectrum
  noise v(xdut.vref) vdd {SWEEP} 1
  setplot noise3
  write core_reference.raw all
else
  echo "operating point out of range: VREF $&vref_op V, VA $&va_op V, supply $&idd_op A"
end
.endc
.end
"""
    (folder / "ip.sp").write_text(deck)


def buffer_nodesets(flat):
    """The buffer's guidance from rota_analog, moved onto the buffer alone."""
    analog = inline_includes((ROOT / "spice/rota_analog.sp").read_text())
    found = [line for line in statements(analog) if line.lower().startswith(".nodeset") and "xbuffer." in line]
    if not found:
        raise BenchError("rota_analog.sp holds no .nodeset for the buffer")
    text = "\n".join(found).replace("xbuffer.", "xdut.").replace("v(vout)", "v(out)")
    return flat_names(text, "xdut") if flat else text


def write_buffer_deck(folder, env, flat, bias):
    deck = f"""* rota model, buffer alone frozen on pair 0
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {env['STDCELLS']}
.param dtemp={float(env['SIGNOFF_TEMP']) - 27}

* levels and bias current of the whole IP at this corner
vdd vdd 0 {{vdd}}
vinp inp 0 dc {bias['vref']} ac 1
vrest vrest 0 {bias['vrest']}
ibias vdd ib {bias['ib_buf']}
xtie0 en0 vdd 0 sg13g2_tiehi
xtie1 en1 vdd 0 sg13g2_tielo
xtie2 en2 vdd 0 sg13g2_tielo
xtie3 en3 vdd 0 sg13g2_tielo
xdut vdd 0 inp out vrest ib en0 en1 en2 en3 rota_buffer
cload out 0 5p

{buffer_nodesets(flat)}

.control
set filetype=ascii
op
let out_op = v(out)
let out_error = out_op - 2 * {bias['vref']}
if abs(out_error) lt 0.05
  echo "operating point out = $&out_op"
  noise v(out) vinp {SWEEP} 1
  setplot noise1
  write buffer.raw all
else
  echo "output at $&out_op V at the operating point, not twice VREF"
end
.endc
.end
"""
    (folder / "buffer.sp").write_text(deck)


def run_ngspice(folder, deck):
    say(f"running ngspice on {deck}")
    log = folder / (pathlib.Path(deck).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with code {result.returncode} on {deck}, see {log}")
    for line in text.splitlines():
        if re.search(r"^\s*error|simulation interrupted|timestep too small", line, re.IGNORECASE):
            raise BenchError(f"ngspice reported '{line.strip()}' on {deck}, see {log}")
    return text


def operating_point(text, names, deck):
    values = {}
    for name in names:
        match = re.search(rf"^operating point {name} = (\S+)", text, re.MULTILINE)
        if not match:
            raise BenchError(f"{deck} printed no operating point for {name}, so its figures are void")
        values[name] = float(match.group(1))
    return values


# parameters

PAIR_GATE = re.compile(r"xpair(\d+)_gate([ab])")
GROUPS = ("reset", "windowed", "static")


def is_transistor(leaf):
    return leaf.model.startswith("sg13_lv_") and len(leaf.nets) == 4


def channel(leaf):
    """The two nets that carry an element's current: drain and source, or its two ends."""
    return (leaf.nets[0], leaf.nets[2]) if is_transistor(leaf) else tuple(leaf.nets[:2])


def buffer_group(leaf):
    """Part of the buffer that a leaf element belongs to."""
    if leaf is None:
        return "bench"
    nets = leaf.nets
    if is_transistor(leaf):
        drain, gate, source = nets[:3]
        if PAIR_GATE.fullmatch(gate):
            return "pair"
        if gate == "da" and {drain, source} & {"da", "db"}:
            return "load"
    if leaf.model in ("rppd", "r") and set(nets[:2]) in ({"out", "fb"}, {"fb", "vss"}):
        return "divider"
    return "other"


def rotation_groups(leaves, ports):
    """Group of every leaf by what rotation does to it: reset, windowed or static.

    Each pair is found by the gate nets of its input devices, which survive extraction.
    Its common source is the one channel net that both sides share, and a switch from
    there to a net inside the cell steers the tail. Every element on the tail net is
    windowed. The input devices and every element on their gates, drains or common
    source are reset. Extracted fingers may swap drain and source, so only the pair of
    channel nets counts.
    """
    transistors = {path: leaf for path, leaf in leaves.items() if is_transistor(leaf)}
    pairs = {}
    for path, leaf in transistors.items():
        match = PAIR_GATE.fullmatch(leaf.nets[1])
        if match:
            pairs.setdefault(int(match.group(1)), {}).setdefault(match.group(2), []).append(path)
    if not pairs:
        raise BenchError("no device of the input pairs was found")

    groups = {path: "static" for path in leaves}
    for pair, sides in sorted(pairs.items()):
        if set(sides) != {"a", "b"}:
            raise BenchError(f"pair {pair} has input devices on one side only")

        # Find the common source, drains and gates
        inputs = set(sides["a"]) | set(sides["b"])
        ends = {side: {net for path in paths for net in channel(transistors[path])} for side, paths in sides.items()}
        common = ends["a"] & ends["b"]
        if len(common) != 1:
            raise BenchError(f"pair {pair}: its two sides share {len(common)} channel nets, not one common source")
        source = common.pop()
        drains = (ends["a"] | ends["b"]) - {source}
        gates = {transistors[path].nets[1] for path in inputs}

        # Find the tails steered into the common source
        tails = set()
        for path, leaf in transistors.items():
            if path in inputs or source not in channel(leaf):
                continue
            other = [net for net in channel(leaf) if net != source]
            if other and other[0] not in ports:
                tails.add(other[0])
        if not tails:
            raise BenchError(f"pair {pair}: no tail is steered into its common source {source}")

        # Group the elements of this pair
        for path, leaf in leaves.items():
            touched = set(channel(leaf))
            if touched & tails:
                groups[path] = "windowed"
            elif path in inputs or touched & (gates | drains | {source}):
                groups[path] = "reset"
    return groups


def input_referred(table, group_of, names):
    """Input-referred flicker and white part of each group, and the buffer's gain."""
    if table.input is None:
        raise BenchError(f"{table.path}: no input-referred spectrum")
    gain_squared = (table.output / table.input) ** 2
    split = table.split(group_of)
    parts = {}
    for name in names:
        flicker = split.get((name, "flicker"), np.zeros_like(table.output)) / gain_squared
        white = split.get((name, "white"), np.zeros_like(table.output)) / gain_squared
        parts[name] = noise.Part(spectra.flicker_coefficient(table.frequency, flicker, *FIT_BAND),
                                 spectra.white_level(table.frequency, white, *FIT_BAND))
    band = (table.frequency >= FIT_BAND[0]) & (table.frequency <= FIT_BAND[1])
    gain = float(np.sqrt(np.mean(gain_squared[band])))
    return gain, parts, split


def buffer_parts(table, netlist):
    """Input-referred noise of the buffer's parts, flicker and white, and its gain."""
    leaves = spectra.flatten(netlist, "rota_buffer")

    def group(device):
        return buffer_group(spectra.leaf_of(device, "xdut", leaves))

    gain, parts, split = input_referred(table, group, ("pair", "load", "divider", "other", "bench"))
    if not any(key[0] == "pair" for key in split):
        raise BenchError(f"{table.path}: no device of the input pairs was found")
    return gain, parts


def buffer_groups(table, netlist):
    """Input-referred noise of the buffer's rotation groups, flicker and white.

    Elements of the bench outside the buffer (the tie cells) count as static.
    """
    leaves = spectra.flatten(netlist, "rota_buffer")
    groups = rotation_groups(leaves, spectra.ports(netlist, "rota_buffer"))

    def group(device):
        leaf = spectra.leaf_of(device, "xdut", leaves)
        return "static" if leaf is None else groups[leaf.path]

    _, parts, split = input_referred(table, group, GROUPS)
    if ("reset", "flicker") not in split:
        raise BenchError(f"{table.path}: no noise source of the reset group was found")
    return parts


def core_part(table):
    """Noise of the core at VREF, flicker and white."""
    split = table.split()
    flicker = split.get(("all", "flicker"), np.zeros_like(table.output))
    white = split.get(("all", "white"), np.zeros_like(table.output))
    return noise.Part(spectra.flicker_coefficient(table.frequency, flicker, *FIT_BAND),
                      spectra.white_level(table.frequency, white, *FIT_BAND))


def nv(density):
    return float(np.sqrt(density)) * 1e9


# main

def main(arguments):
    options = argparse.ArgumentParser(description="Noise model of rota against ngspice")
    options.add_argument("--paths", type=int, default=4, help="pairs that take turns")
    options.add_argument("--clock", type=float, default=1e6, help="rotation clock in Hz, one pair per cycle")
    options = options.parse_args(arguments)
    if options.paths < 1 or options.clock <= 0:
        raise BenchError("the rotation needs at least one path and a positive clock")

    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    flat = buffer_is_flat(env["SIGNOFF_NETLIST"])
    say(f"corner {env['SIGNOFF_CORNER']}, buffer from its {'layout' if flat else 'schematic'}")

    # Run the whole IP, frozen
    write_ip_deck(folder, env, flat)
    log = run_ngspice(folder, "ip.sp")
    bias = operating_point(log, ("vref", "vrest", "ib_buf"), "ip.sp")
    say(f"whole IP at VREF {bias['vref']:.4f} V, VREST {bias['vrest']:.4f} V, IB_BUF {bias['ib_buf'] * 1e6:.3f} uA")
    ip = spectra.NoiseTable(folder / "ip_output.raw")
    core = core_part(spectra.NoiseTable(folder / "core_reference.raw"))

    # Run the buffer alone, frozen, at the same bias
    write_buffer_deck(folder, env, flat, bias)
    log = run_ngspice(folder, "buffer.sp")
    operating_point(log, ("out",), "buffer.sp")
    table = spectra.NoiseTable(folder / "buffer.raw")
    gain, parts = buffer_parts(table, env["SIGNOFF_NETLIST"])
    groups = buffer_groups(table, env["SIGNOFF_NETLIST"])
    parameters = noise.Parameters(gain=gain, core=core, **groups)

    # Report the parameters
    say(f"buffer gain {gain:.4f}, parts referred to VREF")
    for name, part in (("core", core), *parts.items(), *groups.items()):
        say(f"{name:8s} flicker {nv(part.flicker):8.1f} nV/rtHz at 1 Hz, white {nv(part.white):6.1f} nV/rtHz")

    # Compare with the whole IP at 1 kHz and rotate the pairs
    simulated = float(ip.output[ip.at(COMPARE_AT)] ** 2)
    rotation = noise.Rotation(paths=options.paths, clock=options.clock)
    say(f"rotation of {rotation.paths} paths, on for {rotation.on_time * 1e6:g} us of every "
        f"{rotation.period * 1e6:g} us, rest speedup {rotation.traps.rest_speedup:g}")
    values, density = figures(parameters, parts, simulated, rotation)

    # Write the model's output densities for the datasheet
    # The columns are frequency in Hz, then the frozen and the rotating density in V/sqrt(Hz).
    np.savetxt(folder / "model_density.txt", density, fmt="%.6e")

    # Print the figures
    say("every figure below comes from the model except ngspice_frozen_1k_nv")
    for name, value in values.items():
        print(f"{name} = {value}")


def figures(parameters, parts, simulated, rotation):
    """Figures of the bench, formatted, and the output densities for the datasheet.

    parts is the split of the frozen buffer by device role, and simulated is ngspice's
    output density of the whole IP at 1 kHz in V^2/Hz.
    """
    model_frozen = float(noise.output_density(COMPARE_AT, parameters))
    error_db = spectra.db(model_frozen / simulated)
    ideal = noise.Rotation(paths=rotation.paths, clock=rotation.clock,
                           traps=noise.TrapSet(rest_speedup=noise.IDEAL_RESET))
    shares = noise.flicker_shares(parameters)
    buffer_flicker = sum(part.flicker for part in parameters.buffer_groups().values())
    white = sum(part.white for part in parameters.buffer_groups().values())
    values = {
        "density_error_db": f"{abs(error_db):.3f}",
        "flicker_reduction_db": f"{noise.flicker_reduction_db(parameters, rotation):.3f}",
        "flicker_reduction_ideal_db": f"{noise.flicker_reduction_db(parameters, ideal):.3f}",
        "static_flicker_share_pct": f"{100 * shares['static']:.1f}",
        "reset_flicker_share_pct": f"{100 * shares['reset']:.1f}",
        "windowed_flicker_share_pct": f"{100 * shares['windowed']:.1f}",
        "rest_speedup": f"{rotation.traps.rest_speedup:g}",
        "model_over_ngspice_db": f"{error_db:.3f}",
        "model_frozen_1k_nv": f"{nv(model_frozen):.2f}",
        "ngspice_frozen_1k_nv": f"{nv(simulated):.2f}",
        "model_rotating_1k_nv": f"{nv(noise.output_density(COMPARE_AT, parameters, rotation)):.2f}",
        "core_1k_nv": f"{nv(parameters.gain**2 * parameters.core.density(COMPARE_AT)):.2f}",
        "divider_1k_nv": f"{nv(parameters.gain**2 * parts['divider'].density(COMPARE_AT)):.2f}",
        "buffer_white_input_nv": f"{nv(white):.2f}",
        "pair_flicker_share_pct": f"{100 * parts['pair'].flicker / buffer_flicker:.1f}",
    }
    frequency = np.logspace(1, 5, 81)
    frozen = np.sqrt(noise.output_density(frequency, parameters))
    rotating = np.sqrt(noise.output_density(frequency, parameters, rotation))
    return values, np.column_stack([frequency, frozen, rotating])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, spectra.TableError, ValueError) as error:
        sys.exit(f"model: {error}")
