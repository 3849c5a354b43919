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
let ib_op = @n.xdut.xcore.xm6.nsg13_lv_pmos[ids]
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

def buffer_group(leaf):
    """Part of the buffer that a leaf element belongs to."""
    if leaf is None:
        return "bench"
    nets = leaf.nets
    if leaf.model.startswith("sg13_lv_") and len(nets) == 4:
        drain, gate, source = nets[:3]
        if re.fullmatch(r"xpair\d+_gate[ab]", gate):
            return "pair"
        if gate == "da" and {drain, source} & {"da", "db"}:
            return "load"
    if leaf.model in ("rppd", "r") and set(nets[:2]) in ({"out", "fb"}, {"fb", "vss"}):
        return "divider"
    return "other"


def buffer_parts(table, netlist):
    """Input-referred noise of the buffer's parts, flicker and white, and its gain."""
    leaves = spectra.flatten(netlist, "rota_buffer")

    def group(device):
        return buffer_group(spectra.leaf_of(device, "xdut", leaves))

    if table.input is None:
        raise BenchError(f"{table.path}: no input-referred spectrum")
    gain_squared = (table.output / table.input) ** 2
    split = table.split(group)
    if not any(key[0] == "pair" for key in split):
        raise BenchError(f"{table.path}: no device of the input pairs was found")
    parts = {}
    for name in ("pair", "load", "divider", "other", "bench"):
        flicker = split.get((name, "flicker"), np.zeros_like(table.output)) / gain_squared
        white = split.get((name, "white"), np.zeros_like(table.output)) / gain_squared
        parts[name] = noise.Part(spectra.flicker_coefficient(table.frequency, flicker, *FIT_BAND),
                                 spectra.white_level(table.frequency, white, *FIT_BAND))
    band = (table.frequency >= FIT_BAND[0]) & (table.frequency <= FIT_BAND[1])
    gain = float(np.sqrt(np.mean(gain_squared[band])))
    return gain, parts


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
    gain, parts = buffer_parts(spectra.NoiseTable(folder / "buffer.raw"), env["SIGNOFF_NETLIST"])
    other = noise.Part(parts["other"].flicker + parts["bench"].flicker, parts["other"].white + parts["bench"].white)
    parameters = noise.Parameters(gain=gain, core=core, pair=parts["pair"], load=parts["load"],
                                  divider=parts["divider"], other=other)

    # Report the parameters
    say(f"buffer gain {gain:.4f}")
    for name, part in (("core", core), ("pair", parameters.pair), ("load", parameters.load),
                       ("divider", parameters.divider), ("other", other)):
        say(f"{name:8s} flicker {nv(part.flicker):8.1f} nV/rtHz at 1 Hz, white {nv(part.white):6.1f} nV/rtHz, at VREF")

    # Compare the frozen model with the whole IP at 1 kHz
    model_frozen = float(noise.output_density(COMPARE_AT, parameters))
    simulated = float(ip.output[ip.at(COMPARE_AT)] ** 2)
    error_db = spectra.db(model_frozen / simulated)
    say(f"frozen output at 1 kHz, model {nv(model_frozen):.1f} nV/rtHz, ngspice {nv(simulated):.1f} nV/rtHz")

    # Rotate the pairs
    rotation = noise.Rotation(paths=options.paths, clock=options.clock)
    say(f"rotation of {rotation.paths} paths, on for {rotation.on_time * 1e6:g} us of every {rotation.period * 1e6:g} us")
    model_rotating = float(noise.output_density(COMPARE_AT, parameters, rotation))
    reduction = noise.flicker_reduction_db(parameters, rotation)
    pair_share = parameters.pair.flicker / sum(part.flicker for part in [parameters.pair, *parameters.static_parts()])

    # Write the model's output densities for the datasheet
    # The columns are frequency in Hz, then the frozen and the rotating density in V/sqrt(Hz).
    frequency = np.logspace(1, 5, 81)
    frozen = np.sqrt(noise.output_density(frequency, parameters))
    rotating = np.sqrt(noise.output_density(frequency, parameters, rotation))
    np.savetxt(folder / "model_density.txt", np.column_stack([frequency, frozen, rotating]), fmt="%.6e")

    # Print the figures
    say("every figure below comes from the model except ngspice_frozen_1k_nv")
    print(f"density_error_db = {abs(error_db):.3f}")
    print(f"flicker_reduction_db = {reduction:.3f}")
    print(f"model_over_ngspice_db = {error_db:.3f}")
    print(f"model_frozen_1k_nv = {nv(model_frozen):.2f}")
    print(f"ngspice_frozen_1k_nv = {nv(simulated):.2f}")
    print(f"model_rotating_1k_nv = {nv(model_rotating):.2f}")
    print(f"core_1k_nv = {nv(gain**2 * core.density(COMPARE_AT)):.2f}")
    print(f"divider_1k_nv = {nv(gain**2 * parameters.divider.density(COMPARE_AT)):.2f}")
    print(f"buffer_white_input_nv = {nv(sum(part.white for part in [parameters.pair, *parameters.static_parts()])):.2f}")
    print(f"pair_flicker_share_pct = {100 * pair_share:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, spectra.TableError, ValueError) as error:
        sys.exit(f"model: {error}")
