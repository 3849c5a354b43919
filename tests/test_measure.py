"""Bench measurement tests"""
import cmath
import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402


def two_pole(gain, first, second):
    return lambda f: gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def log_sweep(start, stop, per_decade=200):
    count = int(per_decade * math.log10(stop / start)) + 1
    return [start * 10 ** (index / per_decade) for index in range(count)]


def exact_margin(loop, low, high):
    # bisect |T| = 1 on the analytic loop gain
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low)))


def write_complex(path, freqs, values):
    path.write_text("".join(f" {f:.8e}  {v.real:.8e} {v.imag:.8e} \n" for f, v in zip(freqs, values)))


def write_signals(path, time, *signals):
    lines = []
    for index, moment in enumerate(time):
        lines.append(" ".join(f"{moment:.10e} {signal[index]:.10e}" for signal in signals))
    path.write_text("\n".join(lines) + "\n")


def run_post(script, folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *args],
                          capture_output=True, text=True, env=environment)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


# phase margin

def test_margin_of_two_pole_loop():
    loop = two_pole(1000, 1e3, 1e6)
    freqs = log_sweep(1, 1e9)
    expected = exact_margin(loop, 1, 1e9)
    assert 45 < expected < 60
    assert measure.phase_margin_deg(freqs, [loop(f) for f in freqs]) == pytest.approx(expected, abs=0.3)


def test_margin_of_one_pole_loop_is_near_ninety():
    loop = lambda f: 100 / (1 + 1j * f / 1e3)
    freqs = log_sweep(1, 1e8)
    assert measure.phase_margin_deg(freqs, [loop(f) for f in freqs]) == pytest.approx(90.57, abs=0.3)


def test_inverted_loop_is_refused():
    loop = two_pole(1000, 1e3, 1e6)
    freqs = log_sweep(1, 1e9)
    with pytest.raises(measure.MeasureError, match="sign"):
        measure.phase_margin_deg(freqs, [-loop(f) for f in freqs])


def test_loop_without_crossover_is_refused():
    freqs = log_sweep(1, 1e3)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.phase_margin_deg(freqs, [two_pole(1e6, 1e3, 1e6)(f) for f in freqs])
    with pytest.raises(measure.MeasureError, match="no crossover"):
        measure.phase_margin_deg(freqs, [0.5 + 0j for _ in freqs])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_post_loop_reports_the_worse_file(tmp_path, order):
    freqs = log_sweep(1, 1e9)
    loops = [two_pole(1000, 1e3, 0.6e6), two_pole(1000, 1e3, 3e6)]
    margins = [exact_margin(loop, 1, 1e9) for loop in loops]
    names = []
    for index in order:
        name = f"loop{index}.txt"
        write_complex(tmp_path / name, freqs, [loops[index](f) for f in freqs])
        names.append(name)
    result = run_post("post_loop.py", tmp_path, *names)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["pm_deg"] == pytest.approx(min(margins), abs=0.3)


def test_post_loop_fails_on_missing_and_garbled_tables(tmp_path):
    result = run_post("post_loop.py", tmp_path, "absent.txt")
    assert result.returncode != 0 and "missing" in result.stderr
    (tmp_path / "garbled.txt").write_text(" 1.0 2.0 x\n 2.0 1.0 0.0\n")
    result = run_post("post_loop.py", tmp_path, "garbled.txt")
    assert result.returncode != 0 and "not a number" in result.stderr
    (tmp_path / "short.txt").write_text(" 1.0 2.0\n 2.0 1.0\n")
    result = run_post("post_loop.py", tmp_path, "short.txt")
    assert result.returncode != 0 and "columns" in result.stderr
    assert "pm_deg" not in result.stdout


# box method

def test_box_of_linear_drift():
    temps = [-40 + 5 * index for index in range(26)]
    slope = 6e-6
    volts = [0.6 + slope * (temp + 40) for temp in temps]
    middle = 0.6 + slope * 62.5
    assert measure.box_tc_ppm(temps, volts) == pytest.approx(slope / middle * 1e6, rel=1e-9)
    assert measure.box_tc_ppm(temps[::-1], volts[::-1]) == pytest.approx(slope / middle * 1e6, rel=1e-9)


def test_box_of_bow_uses_the_extremes():
    temps = [-40 + 1.25 * index for index in range(101)]
    volts = [0.6 - 1e-7 * (temp - 22.5) ** 2 for temp in temps]
    spread = 1e-7 * 62.5 ** 2
    expected = spread / ((0.6 + 0.6 - spread) / 2 * 125) * 1e6
    assert measure.box_tc_ppm(temps, volts) == pytest.approx(expected, rel=1e-9)


def test_box_refuses_a_short_sweep():
    with pytest.raises(measure.MeasureError, match="covers"):
        measure.box_tc_ppm([-40, 0, 27], [0.6, 0.6, 0.6])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_post_tempco_reports_the_worse_sweep(tmp_path, order):
    temps = [-40 + 5 * index for index in range(26)]
    slopes = [3e-6, 9e-6]
    names = []
    for index in order:
        name = f"sweep{index}.txt"
        write_signals(tmp_path / name, temps, [0.6 + slopes[index] * temp for temp in temps])
        names.append(name)
    result = run_post("post_tempco.py", tmp_path, *names)
    assert result.returncode == 0, result.stderr
    middle = 0.6 + 9e-6 * 22.5
    assert figures(result.stdout)["tc_ppm"] == pytest.approx(9e-6 / middle * 1e6, abs=0.01)


# output window and ripple

@pytest.mark.parametrize("levels, expected", [((0.597, 0.602), 597), ((0.602, 0.597), 597), ((0.603, 0.599), 603), ((0.599, 0.603), 603)])
def test_post_rotate_finds_the_furthest_sample(tmp_path, levels, expected):
    time = [index * 1e-8 for index in range(1601)]
    vout = [levels[(index // 50) % 2] for index in range(1601)]
    write_signals(tmp_path / "rotate.txt", time, vout)
    result = run_post("post_rotate.py", tmp_path, "rotate.txt", "--window", "8e-6", "16e-6", "--ripple")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["vout_mv"] == pytest.approx(expected, abs=1e-6)
    assert values["ripple_mv"] == pytest.approx(abs(levels[0] - levels[1]) * 1000, abs=1e-6)


def test_post_rotate_ignores_samples_before_the_window(tmp_path):
    time = [index * 1e-8 for index in range(1601)]
    vout = [0.2 if moment < 7.9e-6 else 0.601 for moment in time]
    write_signals(tmp_path / "rotate.txt", time, vout)
    result = run_post("post_rotate.py", tmp_path, "rotate.txt", "--window", "8e-6", "16e-6", "--ripple")
    assert figures(result.stdout) == pytest.approx({"vout_mv": 601.0, "ripple_mv": 0.0}, abs=1e-6)


def test_post_rotate_fails_on_a_short_run(tmp_path):
    time = [index * 1e-8 for index in range(1001)]
    write_signals(tmp_path / "rotate.txt", time, [0.6] * 1001)
    result = run_post("post_rotate.py", tmp_path, "rotate.txt", "--window", "8e-6", "16e-6")
    assert result.returncode != 0 and "window" in result.stderr
    assert "vout_mv" not in result.stdout


# settling and supply current

def test_average_over_uneven_steps():
    time = [0.0, 0.1, 0.15, 0.7, 1.0]
    assert measure.average(time, time, 0.0, 1.0) == pytest.approx(0.5)
    assert measure.average(time, [2 * t for t in time], 0.2, 0.6) == pytest.approx(0.8)


@pytest.mark.parametrize("rising", [True, False])
def test_settle_of_exponential(rising):
    tau = 2e-6
    start = 1e-6
    time = [index * 1e-8 for index in range(6001)]
    sign = -1 if rising else 1
    values = [0.6 * (1 + sign * math.exp(-(t - start) / tau)) if t > start else 0.6 * (1 + sign) for t in time]
    assert measure.settle_time(time, values, start) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_refuses_a_signal_still_moving():
    time = [index * 1e-8 for index in range(1001)]
    with pytest.raises(measure.MeasureError, match="still outside"):
        measure.settle_time(time, [t * 1e5 + 0.1 for t in time], 0.0)


def test_post_startup_known_answers(tmp_path):
    time = [index * 1e-8 for index in range(6001)]
    vout = [0.6 * (1 - math.exp(-t / 5e-6)) for t in time]
    current = [-150e-6 if t > 30e-6 else -40e-6 for t in time]
    write_signals(tmp_path / "startup.txt", time, vout, current)
    result = run_post("post_startup.py", tmp_path, "startup.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_us"] == pytest.approx(5 * math.log(100), rel=0.02)
    assert values["idd_ua"] == pytest.approx(150, rel=1e-6)


def test_post_startup_refuses_a_wrong_current_sign(tmp_path):
    time = [index * 1e-8 for index in range(6001)]
    vout = [0.6 * (1 - math.exp(-t / 5e-6)) for t in time]
    write_signals(tmp_path / "startup.txt", time, vout, [150e-6] * len(time))
    result = run_post("post_startup.py", tmp_path, "startup.txt")
    assert result.returncode != 0 and "wrong sign" in result.stderr
    assert "idd_ua" not in result.stdout


def test_post_script_needs_its_run_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post_loop.py"), "loop.txt"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_post_rotate_takes_the_worst_of_several_windows(tmp_path, order):
    time = [index * 1e-8 for index in range(1001)]
    levels = [0.598, 0.6035]
    vout = [0.2 if t < 2e-6 else (levels[order[0]] if t < 6e-6 else levels[order[1]]) for t in time]
    write_signals(tmp_path / "system.txt", time, vout)
    result = run_post("post_rotate.py", tmp_path, "system.txt", "--window", "3e-6", "5e-6", "--window", "7e-6", "9e-6")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"vout_mv": 603.5}, abs=1e-6)


# hand-over spike and tail step

def handover_table(path, spike=0.0, pulse_height=0.0, pulse_width=0.0, level=0.6, current=6e-6, tail=True):
    step = 0.2e-9
    time = [index * step for index in range(int(4.5e-6 / step) + 1)]
    out = []
    load = []
    for moment in time:
        delay = moment - 3.1e-6
        out.append(level + (spike * max(0.0, 1 - abs(delay) / 50e-9)))
        load.append(current * (1 + (pulse_height if 3.5e-6 <= moment < 3.5e-6 + pulse_width else 0.0)))
    if tail:
        write_signals(path, time, out, load)
    else:
        write_signals(path, time, out)


HANDOVER_ARGS = ["handover.txt", "--settled", "2.5e-6", "3e-6", "--during", "3e-6", "4.2e-6", "--after", "4.2e-6", "4.5e-6"]


@pytest.mark.parametrize("spike, height, width, expected_spike, expected_step", [
    (3e-3, 0.2, 2e-9, 3.0, 8.0),
    (-3e-3, -0.2, 2e-9, 3.0, 8.0),
    (1.5e-3, 0.2, 20e-9, 1.5, 20.0),
])
def test_post_handover_known_answers(tmp_path, spike, height, width, expected_spike, expected_step):
    handover_table(tmp_path / "handover.txt", spike=spike, pulse_height=height, pulse_width=width)
    result = run_post("post_handover.py", tmp_path, *HANDOVER_ARGS, "--tail")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["spike_mv"] == pytest.approx(expected_spike, rel=0.01)
    assert values["tail_step_pct"] == pytest.approx(expected_step, rel=0.01)


def test_post_handover_spike_from_the_output_alone(tmp_path):
    handover_table(tmp_path / "handover.txt", spike=2e-3, tail=False)
    result = run_post("post_handover.py", tmp_path, *HANDOVER_ARGS)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"spike_mv": 2.0}, rel=0.01)


def test_post_handover_refuses_an_unsettled_output(tmp_path):
    handover_table(tmp_path / "handover.txt", level=0.4, tail=False)
    result = run_post("post_handover.py", tmp_path, *HANDOVER_ARGS)
    assert result.returncode != 0 and "before the hand-over" in result.stderr
    assert "spike_mv" not in result.stdout


def test_post_handover_refuses_an_uneven_grid(tmp_path):
    time = [0.0, 1e-9, 3e-9, 4e-9] + [5e-9 + index * 1e-9 for index in range(5000)]
    write_signals(tmp_path / "handover.txt", time, [0.6] * len(time), [6e-6] * len(time))
    result = run_post("post_handover.py", tmp_path, "handover.txt", "--settled", "1e-9", "2e-6",
                      "--during", "2e-6", "3e-6", "--after", "3e-6", "4e-6", "--tail")
    assert result.returncode != 0 and "uniform" in result.stderr


# step overshoot

def step_table(path, damping=1.0, height=2e-3, level=0.6):
    """Second-order step response at 2 MHz, which overshoots by exp(-pi z / sqrt(1 - z^2))."""
    step = 1e-9
    natural = 2 * math.pi * 2e6
    time = [index * step for index in range(int(4e-6 / step) + 1)]
    out = []
    for moment in time:
        delay = max(0.0, moment - 1e-6)
        if damping < 1:
            damped = natural * math.sqrt(1 - damping ** 2)
            shape = math.cos(damped * delay) + damping / math.sqrt(1 - damping ** 2) * math.sin(damped * delay)
            response = 1 - math.exp(-damping * natural * delay) * shape
        else:
            response = 1 - (1 + natural * delay) * math.exp(-natural * delay)
        out.append(level + height * response)
    write_signals(path, time, out)


@pytest.mark.parametrize("height", [2e-3, -2e-3])
def test_post_step_known_answer(tmp_path, height):
    step_table(tmp_path / "buffer_step.txt", height=height)
    result = run_post("post_step.py", tmp_path, "buffer_step.txt", "--step", "1e-6", "3.9e-6")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["overshoot_pct"] == pytest.approx(0.0, abs=0.01)


def test_post_step_overshoot_of_second_order_loop(tmp_path):
    step_table(tmp_path / "buffer_step.txt", damping=0.42)
    result = run_post("post_step.py", tmp_path, "buffer_step.txt", "--step", "1e-6", "3.9e-6")
    assert result.returncode == 0, result.stderr
    expected = 100 * math.exp(-math.pi * 0.42 / math.sqrt(1 - 0.42 ** 2))
    assert figures(result.stdout)["overshoot_pct"] == pytest.approx(expected, abs=0.2)


def test_post_step_refuses_a_missing_step(tmp_path):
    step_table(tmp_path / "buffer_step.txt", height=0.0)
    result = run_post("post_step.py", tmp_path, "buffer_step.txt", "--step", "1e-6", "3.9e-6")
    assert result.returncode != 0 and "too little" in result.stderr
    assert "overshoot_pct" not in result.stdout


# temperature sweeps joined from the corner temperature

def bowed(temps, bow=3e-3):
    return [0.6 + bow * (1 - ((temp - 22.5) / 62.5) ** 2) for temp in temps]


def split_sweep(folder, start, volts_of):
    down = [start - index * (start + 40) / 25 for index in range(26)]
    up = [start + index * (85 - start) / 25 for index in range(26)] if start < 85 else [85.0]
    write_signals(folder / "down.txt", down, volts_of(down))
    write_signals(folder / "up.txt", up, volts_of(up))


@pytest.mark.parametrize("start", [27.0, -40.0, 85.0])
def test_joined_smooth_sweep_passes(tmp_path, start):
    split_sweep(tmp_path, start, bowed)
    result = run_post("post_tempco.py", tmp_path, "down.txt,up.txt")
    assert result.returncode == 0, result.stderr
    spread = 3e-3
    expected = spread / ((0.6 + 3e-3 + 0.6 + 3e-3 * (1 - (62.5 / 62.5) ** 2)) / 2 * 125) * 1e6
    assert figures(result.stdout)["tc_ppm"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("size", [2e-3, -2e-3, 0.6e-3])
def test_sweep_with_a_step_fails(tmp_path, size):
    def stepped(temps):
        return [volt + (size if temp < -10 else 0.0) for temp, volt in zip(temps, bowed(temps))]
    split_sweep(tmp_path, 27.0, stepped)
    result = run_post("post_tempco.py", tmp_path, "down.txt,up.txt")
    assert result.returncode != 0
    assert "steps near" in result.stderr and "tc_ppm" not in result.stdout


def test_sweeps_from_different_states_fail(tmp_path):
    split_sweep(tmp_path, 27.0, bowed)
    up = [27 + index * 58 / 25 for index in range(26)]
    write_signals(tmp_path / "up.txt", up, [volt + 0.04 for volt in bowed(up)])
    result = run_post("post_tempco.py", tmp_path, "down.txt,up.txt")
    assert result.returncode != 0 and "different states" in result.stderr


def test_sparse_sweep_fails(tmp_path):
    temps = [-40 + 12.5 * index for index in range(11)]
    write_signals(tmp_path / "sparse.txt", temps, bowed(temps))
    result = run_post("post_tempco.py", tmp_path, "sparse.txt")
    assert result.returncode != 0 and "gap" in result.stderr


def test_missing_or_garbled_sweep_fails(tmp_path):
    split_sweep(tmp_path, 27.0, bowed)
    (tmp_path / "up.txt").unlink()
    result = run_post("post_tempco.py", tmp_path, "down.txt,up.txt")
    assert result.returncode != 0 and "missing" in result.stderr
    (tmp_path / "up.txt").write_text(" 27.0 0.6\n 29.0 nan-ish\n")
    result = run_post("post_tempco.py", tmp_path, "down.txt,up.txt")
    assert result.returncode != 0 and "not a number" in result.stderr
    (tmp_path / "up.txt").write_text("")
    result = run_post("post_tempco.py", tmp_path, "down.txt,up.txt")
    assert result.returncode != 0 and "too few" in result.stderr
    assert "tc_ppm" not in result.stdout


def test_hot_bend_is_not_a_step(tmp_path):
    # slope falls from 53 to 19 uV/C over the top 25 C, as at fast_hot and 1.08 V
    temps = [85 - 5 * index for index in range(26)][::-1]
    volts = [0.595 - 0.02 * 5.5e-6 * (temp + 40) + 1e-3 * math.exp((temp - 85) / 12) for temp in temps]
    write_signals(tmp_path / "hot.txt", temps, volts)
    result = run_post("post_tempco.py", tmp_path, "hot.txt")
    assert result.returncode == 0, result.stderr
