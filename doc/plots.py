#!/usr/bin/env python3
"""Datasheet plots"""
import argparse
import csv
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
SUPPLIES = ("1.08", "1.2", "1.32")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# one 4 us rotation of the rotate bench, from a rising clock edge
ROTATION_START = 8.5e-6
SLOT = 1e-6
PAIRS = 4

# Average each slot from 0.65 to 0.95 us after its edge. The hand-over settles within about
# 0.4 us at slow_cold, and the incoming drivers move a little before the next edge.
SETTLED = (0.65, 0.95)

LARGEST_PNG = 60_000


class PlotError(Exception):
    pass


# Readers

def read_columns(path, columns, minimum=2):
    """Rows of exactly `columns` finite numbers from a wrdata table."""
    try:
        return np.array(measure.read_table(path, columns, minimum))
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def read_curve(path, columns):
    """A table whose first column increases, such as frequency or time."""
    table = read_columns(path, columns)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: the first column does not increase")
    return table


def read_signals(path, count):
    """Time and `count` transient signals, each written by wrdata beside its own time column."""
    try:
        time, signals = measure.read_signals(path, count)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    return np.array(time), [np.array(signal) for signal in signals]


def read_values(path):
    """Rows of a values.csv that signoff leaves for datasheets."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise PlotError(f"{path}: the header is {header}, not {VALUES_HEADER}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise PlotError(f"{path}:{number}: {len(fields)} fields where {len(VALUES_HEADER)} were expected")
            row = dict(zip(VALUES_HEADER, fields))
            try:
                row["value"] = float(row["value"])
            except ValueError:
                raise PlotError(f"{path}:{number}: the value '{row['value']}' is not a number") from None
            if not math.isfinite(row["value"]):
                raise PlotError(f"{path}:{number}: the value is not finite")
            rows.append(row)
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def row_values(values, row):
    chosen = [entry for entry in values if entry["row"] == row]
    if not chosen:
        raise PlotError(f"values.csv has no row '{row}'")
    return chosen


def value_at(values, row, where):
    for entry in row_values(values, row):
        if entry["where"] == where:
            return entry["value"]
    raise PlotError(f"values.csv has no value of row '{row}' at '{where}'")


def worst_sample(values, row, corner):
    """Sample number with the largest value of a row at one corner."""
    prefix = f"{corner} sample "
    samples = [(entry["value"], entry["where"]) for entry in row_values(values, row)
               if entry["where"].startswith(prefix)]
    if not samples:
        raise PlotError(f"values.csv has no sample of row '{row}' at {corner}")
    value, where = max(samples, key=lambda sample: sample[0])
    number = where[len(prefix):]
    if not number.isdigit():
        raise PlotError(f"values.csv names a sample '{where}'")
    return int(number), value


def netlist_of(folder):
    """'extracted' where signoff put the buffer's extracted netlist into a run, else 'schematic'."""
    cells = pathlib.Path(folder) / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells}: missing, so the netlist of the run is unknown")
    for line in cells.read_text().splitlines()[:5]:
        if line.startswith("* rota_buffer, extracted"):
            return "extracted"
    return "schematic"


def run_label(folders):
    kinds = {netlist_of(folder) for folder in folders}
    if kinds == {"extracted"}:
        return "buffer extracted, rest schematic"
    if kinds == {"schematic"}:
        return "schematic"
    raise PlotError("the run mixes schematic and extracted netlists of the buffer")


def corner_folder(run, bench, name):
    folder = pathlib.Path(run) / "spec" / bench / name
    if not folder.is_dir():
        raise PlotError(f"{folder}: missing, the {bench} bench did not run at {name}")
    return folder


# Measurements

def slot_levels(time, vout, start, slot=SLOT, count=PAIRS, settled=SETTLED):
    """Mean VOUT over the settled part of each of `count` slots that begin at `start`."""
    levels = []
    for index in range(count):
        low = start + (index + settled[0]) * slot
        high = start + (index + settled[1]) * slot
        if time[0] > low or time[-1] < high:
            raise PlotError(f"the run covers {time[0]:.3g} to {time[-1]:.3g} s, not the slot {low:.3g} to {high:.3g} s")
        inside = (time >= low) & (time <= high)
        if np.count_nonzero(inside) < 2:
            raise PlotError(f"fewer than two samples lie in the slot {low:.3g} to {high:.3g} s")
        levels.append(float(np.trapezoid(vout[inside], time[inside]) / (time[inside][-1] - time[inside][0])))
    return levels


def largest_deviation(levels):
    """The level furthest from the mean of all, signed."""
    mean = sum(levels) / len(levels)
    return max((level - mean for level in levels), key=abs)


def summary(values):
    """Least, typical and greatest value of each row, with its corner or sample."""
    lines = []
    for row in dict.fromkeys(entry["row"] for entry in values):
        entries = row_values(values, row)
        least = min(entries, key=lambda entry: entry["value"])
        greatest = max(entries, key=lambda entry: entry["value"])
        typical = [entry["value"] for entry in entries
                   if entry["where"] in ("tt", "tt vdd=1.2") or entry["where"].startswith("tt sample ")]
        typical_text = f"{sum(typical) / len(typical):.4g}" if typical else "none"
        lines.append(f"{row}: least {least['value']:.4g} ({least['where']}), typical {typical_text} "
                     f"(mean of {len(typical)} at tt), greatest {greatest['value']:.4g} ({greatest['where']}) "
                     f"{entries[0]['unit']}, {entries[0]['netlist']}")
    return lines


def pair_report(run, values):
    """Deviation of each slot level from the mean of the four, worst over every rotate sample."""
    lines = []
    worst = None
    for entry in row_values(values, "ripple"):
        corner, _, number = entry["where"].partition(" sample ")
        folder = corner_folder(run, "rotate", f"{corner}_sample_{number}")
        time, (vout,) = read_signals(folder / "rotate.txt", 1)
        levels = slot_levels(time, vout, ROTATION_START)
        deviation = largest_deviation(levels)
        lines.append(f"{entry['where']}: slots " + ", ".join(f"{1000 * level:.2f}" for level in levels)
                     + f" mV, largest deviation {1000 * deviation:+.2f} mV")
        if worst is None or abs(deviation) > abs(worst[0]):
            worst = (deviation, entry["where"])
    lines.append(f"worst deviation from the mean of four: {1000 * worst[0]:+.2f} mV ({worst[1]})")
    return lines


# Plots

def figure(title, subtitle, panels=1, width=6.4, height=3.6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, panels, figsize=(width, height), squeeze=False)
    fig.suptitle(f"{title}\n{subtitle}", fontsize=9)
    for axis in axes[0]:
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    return fig, axes[0]


def save(fig, path, dpi=90):
    fig.tight_layout()
    fig.savefig(path, dpi=dpi, pil_kwargs={"optimize": True})
    import matplotlib.pyplot as plt
    plt.close(fig)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise PlotError(f"{path}: {size} bytes, above the {LARGEST_PNG} allowed for the datasheet")
    return size


def plot_tempco(run, values, out):
    curves = {}
    for corner in CORNERS:
        for supply in SUPPLIES:
            folder = corner_folder(run, "tempco", f"{corner}_vdd_{supply}")
            down = read_columns(folder / "tempco_down.txt", 2)
            up = read_columns(folder / "tempco_up.txt", 2)
            if abs(down[0, 0] - up[0, 0]) > 1e-6 or abs(down[0, 1] - up[0, 1]) > 1e-9:
                raise PlotError(f"{folder}: the two sweeps do not start from one point")
            joined = np.concatenate([down[::-1], up[1:]])
            if np.any(np.diff(joined[:, 0]) <= 0):
                raise PlotError(f"{folder}: the temperature of the joined sweeps does not increase")
            curves[corner, supply] = (folder, joined)

    label = run_label(folder for folder, _ in curves.values())
    fig, axes = figure("VOUT against temperature, counter frozen on pair 0",
                       f"tempco bench, tt, slow_cold and fast_hot at 1.08, 1.2 and 1.32 V, {label}",
                       panels=3, width=7.6, height=3.4)
    for axis, corner in zip(axes, CORNERS):
        for supply in SUPPLIES:
            _, joined = curves[corner, supply]
            tc = value_at(values, "tempco", f"{corner} vdd={supply}")
            axis.plot(joined[:, 0], 1000 * joined[:, 1], label=f"{supply} V, {tc:.1f} ppm/C")
        axis.set_title(corner, fontsize=8)
        axis.set_xlabel("temperature (C)", fontsize=8)
        axis.legend(fontsize=6)
    axes[0].set_ylabel("VOUT (mV)", fontsize=8)
    return save(fig, out / "tempco.png", dpi=80)


def plot_psrr(run, values, out):
    curves = {corner: corner_folder(run, "psrr", corner) for corner in CORNERS
              if (pathlib.Path(run) / "spec" / "psrr" / corner).is_dir()}
    if not curves:
        raise PlotError(f"{run}: the psrr bench has no run folder")
    fig, axes = figure("Supply rejection, counter frozen on pair 0",
                       f"psrr bench, {', '.join(curves)}, {run_label(curves.values())}")
    axis = axes[0]
    for corner, folder in curves.items():
        table = read_curve(folder / "psrr.txt", 2)
        psrr = value_at(values, "psrr", corner)
        axis.semilogx(table[:, 0], -table[:, 1], color=COLOURS[corner], label=f"{corner}, {psrr:.1f} dB at 10 kHz")
    axis.axvline(10e3, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("PSRR (dB)", fontsize=8)
    axis.legend(fontsize=7)
    return save(fig, out / "psrr.png")


def noise_curves(run):
    return {corner: read_curve(corner_folder(run, "noise", corner) / "noise_spectrum.txt", 2) for corner in CORNERS}


def plot_noise(run, values, out):
    curves = noise_curves(run)
    label = run_label(corner_folder(run, "noise", corner) for corner in CORNERS)
    fig, axes = figure("Output noise density into 5 pF, counter frozen on pair 0",
                       f"noise bench (.noise estimate), tt, slow_cold and fast_hot, {label}")
    axis = axes[0]
    for corner, table in curves.items():
        total = value_at(values, "noise", corner)
        axis.loglog(table[:, 0], 1e9 * table[:, 1], color=COLOURS[corner],
                    label=f"{corner}, {total:.1f} uV rms from 10 Hz to 100 kHz")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("density (nV/sqrt(Hz))", fontsize=8)
    axis.legend(fontsize=7)
    return save(fig, out / "noise.png")


# Model hook
# The model bench writes model_density.txt into its own run folders (frequency, frozen density
# and rotating density in V/sqrt(Hz)). Until it runs, this plot fails rather than draw ngspice alone.
def plot_noise_model(run, values, out):
    model = pathlib.Path(run) / "spec" / "model"
    if not model.is_dir():
        raise PlotError(f"{model}: missing, the model bench has not run, so there is no rotating density to draw")
    corners = [corner for corner in CORNERS if (model / corner).is_dir()]
    if not corners:
        raise PlotError(f"{model}: no corner folder of the model bench")
    curves = noise_curves(run)
    fig, axes = figure("Output noise density into 5 pF, frozen and rotating",
                       f"noise bench (.noise, frozen) and model bench (frozen and rotating), {', '.join(corners)}")
    axis = axes[0]
    for corner in corners:
        table = read_curve(model / corner / "model_density.txt", 3)
        colour = COLOURS[corner]
        axis.loglog(curves[corner][:, 0], 1e9 * curves[corner][:, 1], color=colour, label=f"{corner}, ngspice, frozen")
        axis.loglog(table[:, 0], 1e9 * table[:, 1], color=colour, linestyle="--", label=f"{corner}, model, frozen")
        axis.loglog(table[:, 0], 1e9 * table[:, 2], color=colour, linestyle=":", label=f"{corner}, model, rotating")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("density (nV/sqrt(Hz))", fontsize=8)
    axis.legend(fontsize=6)
    return save(fig, out / "noise_model.png", dpi=80)


def plot_startup(run, values, out):
    folders = {corner: corner_folder(run, "startup", corner) for corner in CORNERS}
    fig, axes = figure("Start-up on a 10 us supply ramp, rotating at 1 MHz",
                       f"startup bench, tt, slow_cold and fast_hot, {run_label(folders.values())}")
    axis = axes[0]
    for corner, folder in folders.items():
        time, (vout, _) = read_signals(folder / "startup.txt", 2)
        settle = value_at(values, "startup", corner)
        axis.plot(1e6 * time, 1000 * vout, color=COLOURS[corner], linewidth=0.8,
                  label=f"{corner}, within 1% after {settle:.1f} us")
    axis.set_xlabel("time from the start of the ramp (us)", fontsize=8)
    axis.set_ylabel("VOUT (mV)", fontsize=8)
    axis.legend(fontsize=7)
    return save(fig, out / "startup.png")


def plot_rotate(run, values, out):
    chosen = {}
    for corner in CORNERS:
        number, ripple = worst_sample(values, "ripple", corner)
        chosen[corner] = (number, ripple, corner_folder(run, "rotate", f"{corner}_sample_{number}"))
    fig, axes = figure("VOUT over one rotation at 1 MHz into 5 pF, worst ripple sample of each corner",
                       f"rotate bench, tt, slow_cold and fast_hot, "
                       f"{run_label(folder for _, _, folder in chosen.values())}")
    axis = axes[0]
    stop = ROTATION_START + PAIRS * SLOT
    for corner, (number, ripple, folder) in chosen.items():
        time, (vout,) = read_signals(folder / "rotate.txt", 1)
        if time[0] > ROTATION_START or time[-1] < stop:
            raise PlotError(f"{folder}: the run ends at {time[-1]:.3g} s, before the rotation ends at {stop:.3g} s")
        inside = (time >= ROTATION_START) & (time <= stop)
        axis.plot(1e6 * (time[inside] - ROTATION_START), 1000 * vout[inside], color=COLOURS[corner], linewidth=0.8,
                  label=f"{corner} sample {number}, {ripple:.2f} mV peak to peak over 5 to 13 us")
    for index in range(PAIRS + 1):
        axis.axvline(index, color="grey", linewidth=0.5)
    axis.set_xlabel(f"time from the clock edge at {1e6 * ROTATION_START:g} us (us)", fontsize=8)
    axis.set_ylabel("VOUT (mV)", fontsize=8)
    axis.legend(fontsize=6)
    return save(fig, out / "rotate.png")


PLOTS = {
    "tempco": plot_tempco,
    "psrr": plot_psrr,
    "noise": plot_noise,
    "noise_model": plot_noise_model,
    "startup": plot_startup,
    "rotate": plot_rotate,
}


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from the run folders of a signoff run")
    parser.add_argument("run", nargs="?", default="build/signoff/rota", help="the configuration's folder of a signoff run")
    parser.add_argument("--out", default="doc", help="folder of the PNGs")
    parser.add_argument("--only", nargs="+", choices=PLOTS, help="draw these plots alone")
    parser.add_argument("--summary", action="store_true", help="print each row's range and the pair levels, draw nothing")
    args = parser.parse_args()

    run = pathlib.Path(args.run)
    out = pathlib.Path(args.out)
    print(f"plots: reading {run}")
    try:
        values = read_values(run / "spec" / "values.csv")
        if args.summary:
            for line in summary(values) + pair_report(run, values):
                print(line)
            return 0
    except PlotError as error:
        print(f"plots: {error}")
        return 1

    # draw every plot, and report each failure after the rest
    failed = []
    for name in args.only or PLOTS:
        print(f"plots: drawing {name}")
        try:
            size = PLOTS[name](run, values, out)
        except PlotError as error:
            print(f"plots: {name} failed: {error}")
            failed.append(name)
            continue
        print(f"plots: wrote {out / name}.png, {size // 1000} kB")
    if failed:
        print(f"plots: {len(failed)} failed ({', '.join(failed)})")
        return 1
    print("plots: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
