"""Noise model tests"""
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import noise  # noqa: E402


# divided differences

def test_second_difference_of_equal_points():
    assert complex(noise.exp_second_difference(0.0, 0.0, 0.0)) == pytest.approx(0.5, rel=1e-12)
    assert complex(noise.exp_second_difference(-3.0, -3.0, -3.0)) == pytest.approx(math.exp(-3) / 2, rel=1e-12)


def test_second_difference_of_distant_points():
    a, b = -4000.0, -1 - 0.6j
    expected = ((np.exp(a) - np.exp(b)) / (a - b) - (np.exp(b) - 1) / b) / a
    assert complex(noise.exp_second_difference(a, b, 0.0)) == pytest.approx(expected, rel=1e-9)
    assert complex(noise.exp_second_difference(b, 0.0, a)) == pytest.approx(expected, rel=1e-9)


def test_second_difference_is_continuous_where_the_method_changes():
    below = complex(noise.exp_second_difference(0.0, -0.4995, -0.999))
    above = complex(noise.exp_second_difference(0.0, -0.5005, -1.001))
    assert abs(below - above) < 5e-4


# one trap

def test_single_trap_is_a_lorentzian():
    # capture 1 ms, emission 3 ms: rate 1333.3/s, full 3/4 of the time
    capture, emission = 1e-3, 3e-3
    plateau = 4 * 0.75 * 0.25 / (1 / capture + 1 / emission)
    corner = (1 / capture + 1 / emission) / (2 * math.pi)
    assert plateau == pytest.approx(5.625e-4)
    assert corner == pytest.approx(212.2, abs=0.1)
    for spectrum in (noise.static_trap_spectrum, lambda f, c, e: noise.switched_trap_spectrum(f, c, e, 1e-3, 1e-3)):
        values = np.ravel(spectrum(np.array([0.01, corner, 100 * corner]), capture, emission))
        print(f"plateau {values[0]:.4e}, at the corner {values[1]:.4e}, a hundred times higher {values[2]:.4e}")
        assert values[0] == pytest.approx(plateau, rel=1e-3)
        assert values[1] == pytest.approx(plateau / 2, rel=1e-3)
        assert values[2] == pytest.approx(plateau / 10001, rel=1e-3)


def test_switched_slow_trap_follows_its_capture_time():
    # A trap much slower than the on-time fills as t / capture_time from empty, so the
    # spectrum at low frequency is 2 L^3 / (3 T capture_time).
    on_time, period = 1e-6, 4e-6
    for capture, emission in ((100.0, 300.0), (300.0, 100.0)):
        value = noise.switched_trap_spectrum(np.array([1.0]), capture, emission, on_time, period).item()
        expected = 2 * on_time**3 / (3 * period * capture)
        print(f"capture {capture} s, emission {emission} s: {value:.4e} against {expected:.4e}")
        assert value == pytest.approx(expected, rel=1e-3)


def test_always_on_trap_equals_the_static_one():
    frequency = np.logspace(0, 7, 15)
    capture = np.array([1e-9, 1e-7, 1e-5, 1e-3, 1e-1, 10.0])
    emission = 2.5 * capture
    switched = noise.switched_trap_spectrum(frequency, capture, emission, 4e-6, 4e-6)
    static = noise.static_trap_spectrum(frequency[:, None], capture[None, :], emission[None, :])
    worst = np.max(np.abs(switched / static - 1))
    print(f"largest relative difference {worst:.2e}")
    assert worst < 1e-6


def test_switched_trap_against_a_seeded_simulation():
    # Simulate the two-state trap with exact transition probabilities per step, on for
    # 1 us of every 4 us and emptying at half its emission rate at rest, so that
    # correlation carries from one on-time to the next.
    rng = np.random.default_rng(11)
    capture, emission, rest_speedup = 2e-6, 6e-6, 0.5
    on_time, period, step = 1e-6, 4e-6, 50e-9
    per_period, on_steps = round(period / step), round(on_time / step)
    chains, periods = 400, 128
    rate = 1 / capture + 1 / emission
    full = (1 / capture) / rate
    stay_on = full + (1 - full) * math.exp(-rate * step)
    fill_on = full * (1 - math.exp(-rate * step))
    stay_rest = math.exp(-rest_speedup / emission * step)

    state = np.zeros(chains, bool)
    record = np.zeros((chains, periods * per_period))
    for index in range(-20 * per_period, periods * per_period):
        on = index % per_period < on_steps
        draw = rng.random(chains)
        state = np.where(state, draw < (stay_on if on else stay_rest), draw < (fill_on if on else 0.0))
        if index >= 0:
            record[:, index] = state

    # Remove the periodic mean and keep the on-times only
    shaped = record.reshape(chains, periods, per_period)
    window = (np.arange(per_period) < on_steps).astype(float)
    deviation = ((shaped - shaped.mean(axis=(0, 1))) * window).reshape(chains, -1)
    spectrum = 2 * np.mean(np.abs(np.fft.rfft(deviation, axis=1)) ** 2, axis=0) * step / deviation.shape[1]
    frequency = np.fft.rfftfreq(deviation.shape[1], step)

    for bin_index in (8, 32, 80, 160):
        simulated = spectrum[bin_index - 3:bin_index + 4].mean()
        model = noise.switched_trap_spectrum(frequency[bin_index - 3:bin_index + 4], capture, emission,
                                             on_time, period, rest_speedup).mean()
        print(f"{frequency[bin_index] / 1e3:6.1f} kHz: simulated {simulated:.3e}, model {model:.3e}")
        assert simulated == pytest.approx(model, rel=0.06)


# trap distribution

def test_log_uniform_traps_give_one_over_f():
    frequency = np.logspace(-1, 6, 29)
    frozen = noise.flicker_spectrum(frequency, 2e-11, 4e-6, 4e-6)
    slope = np.polyfit(np.log10(frequency), np.log10(frozen), 1)[0]
    print(f"slope {slope:.4f} per decade, S f from {np.min(frozen * frequency):.4e} to {np.max(frozen * frequency):.4e}")
    assert slope == pytest.approx(-1, abs=0.005)
    assert np.allclose(frozen * frequency, 2e-11, rtol=5e-3)


def test_traps_outside_the_span_flatten_the_spectrum():
    traps = noise.TrapSet(shortest=1e-6, longest=1e-2)
    frequency = np.array([0.01, 0.1, 1e3, 1e7, 1e8])
    frozen = noise.flicker_spectrum(frequency, 1.0, 1.0, 1.0, traps)
    low_slope = math.log10(frozen[1] / frozen[0])
    high_slope = math.log10(frozen[4] / frozen[3])
    print(f"slope below the span {low_slope:.3f}, above it {high_slope:.3f}")
    assert abs(low_slope) < 0.05
    assert high_slope == pytest.approx(-2, abs=0.05)

    # Inside the span S f is 1, less the part of the arctangent that the span cuts off
    inside = 2 / math.pi * (math.atan(2e3 * math.pi * 1e-2) - math.atan(2e3 * math.pi * 1e-6))
    assert frozen[2] * 1e3 == pytest.approx(inside, rel=3e-3)


# paths

def test_paths_add_in_power():
    frequency = np.logspace(1, 7, 13)
    for paths in (1, 2, 4, 6):
        one = noise.flicker_spectrum(frequency, 1e-11, 1e-6, paths * 1e-6)
        assert np.allclose(noise.rotating_flicker(frequency, 1e-11, paths, paths * 1e-6), paths * one, rtol=1e-12)


def test_rotation_keeps_the_level_far_above_the_on_time():
    # Above 1 / T_on every path is 1/n of the frozen level, and n paths add back to it.
    frequency = np.array([2e7, 1e8])
    frozen = noise.flicker_spectrum(frequency, 1.0, 4e-6, 4e-6)
    for paths in (2, 4):
        rotating = noise.rotating_flicker(frequency, 1.0, paths, paths * 1e-6)
        change = 10 * np.log10(rotating / frozen)
        print(f"{paths} paths: {change.round(3)} dB against frozen")
        assert np.all(np.abs(change) < 0.1)


def test_rotation_removes_the_slow_flicker_of_the_pairs():
    frequency = np.array([10.0, 40.0])
    frozen = noise.flicker_spectrum(frequency, 1.0, 4e-6, 4e-6)
    rotating = noise.rotating_flicker(frequency, 1.0, 4, 4e-6)
    reduction = 10 * np.log10(frozen / rotating)
    print(f"reduction at 10 and 40 Hz: {reduction.round(1)} dB")
    assert np.all(reduction > 35)

    # Slow traps that keep their state at rest bring the flicker back
    slow_rest = noise.rotating_flicker(frequency, 1.0, 4, 4e-6, noise.TrapSet(rest_speedup=10))
    assert np.all(slow_rest > 100 * rotating)
    assert np.all(slow_rest < frozen)


# whole IP

def parameters(pair_flicker, static_flicker):
    return noise.Parameters(gain=2.0, core=noise.Part(4e-12, 1e-15), pair=noise.Part(pair_flicker, 2e-16),
                            load=noise.Part(static_flicker, 3e-16), divider=noise.Part(0.0, 4e-16))


def test_output_density_adds_the_parts():
    frozen = float(noise.output_density(1000.0, parameters(1e-11, 2e-11)))
    expected = 4 * ((4e-12 + 1e-11 + 2e-11) / 1000 + 1e-15 + 2e-16 + 3e-16 + 4e-16)
    assert frozen == pytest.approx(expected, rel=1e-12)


def test_flicker_reduction_is_bounded_by_the_static_share():
    rotation = noise.Rotation(paths=4, clock=1e6)
    half = noise.flicker_reduction_db(parameters(1e-11, 1e-11), rotation)
    quarter = noise.flicker_reduction_db(parameters(1e-11, 3e-11), rotation)
    alone = noise.flicker_reduction_db(parameters(1e-11, 0.0), rotation)
    print(f"pair share 1/2: {half:.3f} dB, 1/4: {quarter:.3f} dB, all: {alone:.1f} dB")
    assert half == pytest.approx(10 * math.log10(2), abs=0.01)
    assert quarter == pytest.approx(10 * math.log10(4 / 3), abs=0.01)
    assert alone > 40
    assert noise.flicker_reduction_db(parameters(0.0, 1e-11), rotation) == pytest.approx(0, abs=1e-9)


def test_rotation_arguments():
    rotation = noise.Rotation(paths=6, clock=5e6)
    assert rotation.on_time == pytest.approx(0.2e-6)
    assert rotation.period == pytest.approx(1.2e-6)
    with pytest.raises(ValueError, match="on-time"):
        noise.switched_trap_spectrum(np.array([1.0]), 1.0, 1.0, 2e-6, 1e-6)
