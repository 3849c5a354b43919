"""Bench measurements

Figures that the benches' post scripts compute from the tables that ngspice
writes with wrdata in the run folder.
"""
import math
import os
import pathlib


class MeasureError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return pathlib.Path(folder)


def read_table(path, columns, minimum=2):
    """Read a wrdata table of exactly `columns` numbers a row."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: missing, the simulation wrote no table")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns where {columns} were expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < minimum:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    return rows


def read_complex(path):
    """Frequency and complex value from a wrdata table of one AC vector."""
    rows = read_table(path, 3)
    return [row[0] for row in rows], [complex(row[1], row[2]) for row in rows]


def read_signals(path, count):
    """Time and `count` real signals from a wrdata table of transient vectors."""
    rows = read_table(path, 2 * count)
    time = [row[0] for row in rows]
    for row in rows:
        if any(row[2 * index] != row[0] for index in range(count)):
            raise MeasureError(f"{path}: the signals do not share one time axis")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return time, [[row[2 * index + 1] for row in rows] for index in range(count)]


def unwrapped_phase_deg(values):
    phases = []
    for value in values:
        phase = math.degrees(math.atan2(value.imag, value.real))
        if phases:
            while phase - phases[-1] > 180:
                phase -= 360
            while phase - phases[-1] < -180:
                phase += 360
        phases.append(phase)
    return phases


def phase_margin_deg(freqs, gains):
    """Phase margin of a loop gain whose phase starts near 0 degrees."""
    if any(later <= earlier for earlier, later in zip(freqs, freqs[1:])):
        raise MeasureError("frequency does not increase")
    magnitudes = [abs(gain) for gain in gains]
    phases = unwrapped_phase_deg(gains)
    if magnitudes[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitudes[0]:.3g} at the lowest frequency, so there is no crossover")
    if abs(phases[0]) > 45:
        raise MeasureError(f"the loop gain starts at {phases[0]:.0f} degrees, so its sign or definition is wrong")
    for index in range(1, len(freqs)):
        if magnitudes[index] < 1:
            low, high = index - 1, index
            share = (math.log(magnitudes[low])) / (math.log(magnitudes[low]) - math.log(magnitudes[high]))
            phase = phases[low] + share * (phases[high] - phases[low])
            return 180 + phase
    raise MeasureError("the loop gain never falls below 1 over the swept band")


def box_tc_ppm(temps, volts, low=-40.0, high=85.0):
    """Box-method temperature coefficient over the range from low to high."""
    if len(temps) != len(volts):
        raise MeasureError("temperature and voltage differ in length")
    if min(temps) > low + 0.5 or max(temps) < high - 0.5:
        raise MeasureError(f"the sweep covers {min(temps):.1f} to {max(temps):.1f} C, not {low:.0f} to {high:.0f} C")
    inside = [volt for temp, volt in zip(temps, volts) if low - 0.5 <= temp <= high + 0.5]
    middle = (max(inside) + min(inside)) / 2
    if middle <= 0:
        raise MeasureError(f"the mean output is {middle:.3g} V, not a reference")
    return (max(inside) - min(inside)) / (middle * (high - low)) * 1e6


def join_sweeps(pieces):
    """One curve from sweeps that start at a shared point, sorted by the swept value."""
    if not pieces:
        raise MeasureError("no sweep to join")
    starts = [piece[0] for piece in pieces]
    for start in starts[1:]:
        if abs(start[0] - starts[0][0]) > 1e-6:
            raise MeasureError(f"the sweeps start at {starts[0][0]:g} and {start[0]:g}, not at one point")
        if abs(start[1] - starts[0][1]) > 1e-6 * max(abs(starts[0][1]), 1e-3):
            raise MeasureError(f"the sweeps start from {starts[0][1]:.6g} and {start[1]:.6g}, so they left different states")
    points = {}
    for piece in pieces:
        for x, y in piece:
            points.setdefault(round(x, 6), y)
    ordered = sorted(points.items())
    return [x for x, _ in ordered], [y for _, y in ordered]


def find_step(temps, volts, largest_gap=5.0, largest_bend=100e-6):
    """First jump in a temperature sweep, or None for a smooth curve.

    A jump shows as a change of slope between neighbouring intervals. largest_bend is that
    change relative to the mean level, per degree. The output at fast_hot and 1.08 V bends by
    about 20 ppm/C between 5 C intervals near 85 C, and a step of 0.6 mV in 5 C gives 200.
    """
    if len(temps) < 3:
        raise MeasureError(f"{len(temps)} points, too few to look for a step")
    if any(later <= earlier for earlier, later in zip(temps, temps[1:])):
        raise MeasureError("the temperature does not increase")
    gap = max(later - earlier for earlier, later in zip(temps, temps[1:]))
    if gap > largest_gap:
        raise MeasureError(f"a gap of {gap:.2f} C between points could hide a step")
    level = sum(volts) / len(volts)
    if level <= 0:
        raise MeasureError(f"the mean output is {level:.3g} V, not a reference")
    slopes = [(v1 - v0) / (t1 - t0) for t0, t1, v0, v1 in zip(temps, temps[1:], volts, volts[1:])]
    for index in range(1, len(slopes)):
        if abs(slopes[index] - slopes[index - 1]) > largest_bend * level:
            return temps[index]
    return None


def covers(time, start, stop):
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the run covers {time[0]:.3g} to {time[-1]:.3g} s, not the window {start:.3g} to {stop:.3g} s")


def window(time, values, start, stop):
    covers(time, start, stop)
    chosen = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if len(chosen) < 2:
        raise MeasureError(f"fewer than two samples lie in the window {start:.3g} to {stop:.3g} s")
    return chosen


def furthest_from(values, target):
    """The sample furthest from target; the first one where two tie."""
    return max(values, key=lambda value: abs(value - target))


def peak_to_peak(values):
    return max(values) - min(values)


def average(time, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule, for uneven steps."""
    covers(time, start, stop)
    total = 0.0
    for (t0, v0), (t1, v1) in zip(zip(time, values), zip(time[1:], values[1:])):
        left, right = max(t0, start), min(t1, stop)
        if right <= left:
            continue
        slope = (v1 - v0) / (t1 - t0)
        total += (right - left) * (v0 + slope * (left - t0) + v0 + slope * (right - t0)) / 2
    return total / (stop - start)


def settle_time(time, values, start, tolerance=0.01, final_span=1e-6):
    """Time from start until values stay within tolerance of their final value."""
    final = average(time, values, time[-1] - final_span, time[-1])
    if final == 0:
        raise MeasureError("the final value is zero, so the signal never rose")
    band = abs(final) * tolerance
    outside = [index for index, value in enumerate(values) if abs(value - final) > band]
    if not outside:
        return 0.0
    if time[outside[-1]] >= time[-1] - final_span:
        raise MeasureError("the signal is still outside its band at the end of the run")

    # count the settle from the first sample back inside the band
    return max(0.0, time[outside[-1] + 1] - start)


def trailing_average(time, values, span):
    """Average over the span before each sample, on the uniform grid that linearize gives."""
    step = time[1] - time[0]
    if any(abs((later - earlier) - step) > 1e-3 * step for earlier, later in zip(time, time[1:])):
        raise MeasureError("the time grid is not uniform, so run linearize before wrdata")
    width = round(span / step)
    if width < 1 or width >= len(time):
        raise MeasureError(f"an averaging span of {span:.3g} s does not fit the grid of {step:.3g} s")
    charge = [0.0]
    for earlier, later in zip(values, values[1:]):
        charge.append(charge[-1] + (earlier + later) / 2 * step)
    return time[width:], [(charge[index] - charge[index - width]) / (width * step) for index in range(width, len(time))]
