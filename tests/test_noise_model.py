"""Noise model tests"""
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import noise  # noqa: E402
import spectra  # noqa: E402

IDEAL = noise.TrapSet(rest_speedup=noise.IDEAL_RESET)

# Residuals of the fit in dB, model less measurement, as the noise model document gives them
FIT_RESIDUALS_DB = {2: -1.34, 6: 0.78}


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
        value = noise.switched_trap_spectrum(np.array([1.0]), capture, emission, on_time, period,
                                             noise.IDEAL_RESET).item()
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


@pytest.mark.parametrize("reset", [True, False])
def test_switched_trap_against_a_seeded_simulation(reset):
    # Simulate the two-state trap with exact transition probabilities per step, on for
    # 1 us of every 4 us. With reset it empties at half its emission rate at rest, so that
    # correlation carries from one on-time to the next. Without reset it keeps its on-time
    # rates at rest and is only seen while on.
    rng = np.random.default_rng(11)
    capture, emission, rest_speedup = 2e-6, 6e-6, 0.5
    on_time, period, step = 1e-6, 4e-6, 50e-9
    per_period, on_steps = round(period / step), round(on_time / step)
    chains, periods = 400, 128
    rate = 1 / capture + 1 / emission
    full = (1 / capture) / rate
    stay_on = full + (1 - full) * math.exp(-rate * step)
    fill_on = full * (1 - math.exp(-rate * step))
    stay_rest = math.exp(-rest_speedup / emission * step) if reset else stay_on
    fill_rest = 0.0 if reset else fill_on

    state = np.zeros(chains, bool)
    record = np.zeros((chains, periods * per_period))
    for index in range(-20 * per_period, periods * per_period):
        on = index % per_period < on_steps
        draw = rng.random(chains)
        state = np.where(state, draw < (stay_on if on else stay_rest), draw < (fill_on if on else fill_rest))
        if index >= 0:
            record[:, index] = state

    # Remove the periodic mean and keep the on-times only
    shaped = record.reshape(chains, periods, per_period)
    window = (np.arange(per_period) < on_steps).astype(float)
    deviation = ((shaped - shaped.mean(axis=(0, 1))) * window).reshape(chains, -1)
    spectrum = 2 * np.mean(np.abs(np.fft.rfft(deviation, axis=1)) ** 2, axis=0) * step / deviation.shape[1]
    frequency = np.fft.rfftfreq(deviation.shape[1], step)

    print(f"reset {reset}")
    for bin_index in (8, 32, 80, 160):
        simulated = spectrum[bin_index - 3:bin_index + 4].mean()
        model = noise.switched_trap_spectrum(frequency[bin_index - 3:bin_index + 4], capture, emission,
                                             on_time, period, rest_speedup, reset).mean()
        print(f"{frequency[bin_index] / 1e3:6.1f} kHz: simulated {simulated:.3e}, model {model:.3e}")
        assert simulated == pytest.approx(model, rel=0.06)


def test_windowed_slow_trap_falls_by_the_duty_cycle_squared():
    # A biased trap much slower than the period is seen as its Lorentzian times the
    # duty cycle, so its low-frequency power falls by (T_on / T)^2.
    capture = emission = 20e-3
    frequency = np.array([1.0, 4.0])
    static = noise.static_trap_spectrum(frequency, capture, emission)
    for on_time, period in ((1e-6, 2e-6), (1e-6, 4e-6), (1e-6, 8e-6)):
        windowed = noise.switched_trap_spectrum(frequency, capture, emission, on_time, period, reset=False).ravel()
        ratio = windowed / static
        print(f"duty {on_time / period}: {ratio.round(5)} of the static trap")
        assert ratio == pytest.approx((on_time / period) ** 2, rel=1e-3)


def test_rest_speedup_must_be_positive():
    with pytest.raises(ValueError, match="speedup"):
        noise.switched_trap_spectrum(np.array([1.0]), 1.0, 1.0, 1e-6, 4e-6, 0.0)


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
    rotating = noise.rotating_flicker(frequency, 1.0, 4, 4e-6, IDEAL)
    reduction = 10 * np.log10(frozen / rotating)
    print(f"reduction at 10 and 40 Hz with the ideal reset: {reduction.round(1)} dB")
    assert np.all(reduction > 35)

    # Slow traps that keep their state at rest bring the flicker back
    slow_rest = noise.rotating_flicker(frequency, 1.0, 4, 4e-6, noise.TrapSet(rest_speedup=10))
    assert np.all(slow_rest > 100 * rotating)
    assert np.all(slow_rest < frozen)


def test_windowed_paths_fall_by_ten_log_n():
    frequency = np.array([10.0, 40.0])
    frozen = noise.flicker_spectrum(frequency, 1.0, 4e-6, 4e-6)
    for paths in (2, 4):
        windowed = noise.rotating_flicker(frequency, 1.0, paths, paths * 1e-6, reset=False)
        reduction = 10 * np.log10(frozen / windowed)
        print(f"{paths} windowed paths: {reduction.round(3)} dB at 10 and 40 Hz")
        assert reduction == pytest.approx([10 * math.log10(paths)] * 2, abs=0.02)


# whole IP

def parameters(reset=0.0, windowed=0.0, static=0.0):
    return noise.Parameters(gain=2.0, core=noise.Part(4e-12, 1e-15), reset=noise.Part(reset, 2e-16),
                            windowed=noise.Part(windowed, 3e-16), static=noise.Part(static, 4e-16))


def test_output_density_adds_the_parts():
    frozen = float(noise.output_density(1000.0, parameters(1e-11, 3e-12, 2e-11)))
    expected = 4 * ((4e-12 + 1e-11 + 3e-12 + 2e-11) / 1000 + 1e-15 + 2e-16 + 3e-16 + 4e-16)
    assert frozen == pytest.approx(expected, rel=1e-12)

    # White noise stays as it is when the pairs rotate
    rotating = float(noise.output_density(1e6, parameters(), noise.Rotation()))
    assert rotating == pytest.approx(4 * (4e-12 / 1e6 + 1e-15 + 2e-16 + 3e-16 + 4e-16), rel=1e-12)


def test_static_group_gives_no_reduction():
    for rotation in (noise.Rotation(), noise.Rotation(traps=IDEAL), noise.Rotation(paths=2, clock=1e3)):
        reduction = noise.flicker_reduction_db(parameters(static=1e-11), rotation)
        print(f"static alone, {rotation.paths} paths at {rotation.clock:g} Hz: {reduction:.2e} dB")
        assert reduction == pytest.approx(0, abs=1e-9)


def test_windowed_group_gives_ten_log_n():
    for paths in (2, 4):
        rotation = noise.Rotation(paths=paths, clock=1e6)
        reduction = noise.flicker_reduction_db(parameters(windowed=1e-11), rotation)
        print(f"windowed alone, {paths} paths: {reduction:.3f} dB")
        assert reduction == pytest.approx(10 * math.log10(paths), abs=0.02)


def test_ideal_reset_beats_the_fitted_rest_which_beats_windowing():
    rotation = noise.Rotation(paths=4, clock=1e6)
    ideal = noise.flicker_reduction_db(parameters(reset=1e-11), noise.Rotation(paths=4, clock=1e6, traps=IDEAL))
    fitted = noise.flicker_reduction_db(parameters(reset=1e-11), rotation)
    windowed = noise.flicker_reduction_db(parameters(windowed=1e-11), rotation)
    print(f"4 paths at 1 MHz: ideal reset {ideal:.2f} dB, fitted rest {fitted:.2f} dB, windowing {windowed:.2f} dB")
    assert rotation.traps.rest_speedup == noise.REST_SPEEDUP
    assert ideal > fitted + 10
    assert fitted > windowed + 1


def test_flicker_reduction_is_bounded_by_the_static_share():
    rotation = noise.Rotation(paths=4, clock=1e6, traps=IDEAL)
    half = noise.flicker_reduction_db(parameters(reset=1e-11, static=1e-11), rotation)
    quarter = noise.flicker_reduction_db(parameters(reset=1e-11, static=3e-11), rotation)
    alone = noise.flicker_reduction_db(parameters(reset=1e-11), rotation)
    print(f"reset share 1/2: {half:.3f} dB, 1/4: {quarter:.3f} dB, all: {alone:.1f} dB")
    assert half == pytest.approx(10 * math.log10(2), abs=0.01)
    assert quarter == pytest.approx(10 * math.log10(4 / 3), abs=0.01)
    assert alone > 40


def test_groups_add_in_power_when_rotating():
    rotation = noise.Rotation(paths=4, clock=1e6)
    reset = 10 ** (-noise.flicker_reduction_db(parameters(reset=1.0), rotation) / 10)
    windowed = 10 ** (-noise.flicker_reduction_db(parameters(windowed=1.0), rotation) / 10)
    mixed = noise.flicker_reduction_db(parameters(reset=0.6, windowed=0.1, static=0.3), rotation)
    expected = -10 * math.log10(0.6 * reset + 0.1 * windowed + 0.3)
    print(f"60% reset, 10% windowed, 30% static: {mixed:.3f} dB against {expected:.3f} dB")
    assert mixed == pytest.approx(expected, abs=1e-6)


def test_flicker_shares_in_both_orders():
    for reset, static in ((3e-11, 1e-11), (1e-11, 3e-11)):
        shares = noise.flicker_shares(parameters(reset=reset, windowed=1e-12, static=static))
        print(f"reset {reset:g}, static {static:g}: {shares}")
        assert shares["reset"] == pytest.approx(reset / (reset + static + 1e-12), rel=1e-9)
        assert shares["static"] == pytest.approx(static / (reset + static + 1e-12), rel=1e-9)
        assert shares["windowed"] == pytest.approx(1e-12 / (reset + static + 1e-12), rel=1e-9)
    with pytest.raises(ValueError, match="no flicker"):
        noise.flicker_shares(parameters())
    with pytest.raises(ValueError, match="no flicker"):
        noise.flicker_reduction_db(parameters(), noise.Rotation())


def test_rotation_arguments():
    rotation = noise.Rotation(paths=6, clock=5e6)
    assert rotation.on_time == pytest.approx(0.2e-6)
    assert rotation.period == pytest.approx(1.2e-6)
    with pytest.raises(ValueError, match="on-time"):
        noise.switched_trap_spectrum(np.array([1.0]), 1.0, 1.0, 2e-6, 1e-6)


# rest speedup

def test_ideal_reset_overshoots_the_reference_measurements():
    ideal = {stages: noise.reference_reduction_db(stages, noise.IDEAL_RESET) for stages in (2, 6)}
    print(f"ideal reset in the reference configuration: {ideal}")
    assert ideal[2] == pytest.approx(15.23, abs=0.01)
    assert ideal[6] == pytest.approx(20.00, abs=0.01)


def test_fit_lands_on_the_reference_measurements():
    speedup, residuals = noise.fit_rest_speedup()
    print(f"fitted rest speedup {speedup:.4f}, residuals {residuals}")
    assert speedup == pytest.approx(noise.REST_SPEEDUP, rel=0.005)
    for stages, measured in noise.REFERENCE_REDUCTIONS_DB.items():
        predicted = noise.reference_reduction_db(stages, noise.REST_SPEEDUP)
        print(f"{stages} stages: measured {measured} dB, model {predicted:.2f} dB")
        assert residuals[stages] == pytest.approx(FIT_RESIDUALS_DB[stages], abs=0.01)
        assert predicted - measured == pytest.approx(FIT_RESIDUALS_DB[stages], abs=0.02)


def test_fit_finds_a_planted_speedup():
    planted = {stages: noise.reference_reduction_db(stages, 7.0) for stages in (2, 6)}
    speedup, residuals = noise.fit_rest_speedup(planted)
    print(f"planted 7, found {speedup:.4f}, residuals {residuals}")
    assert speedup == pytest.approx(7.0, rel=1e-3)
    assert all(abs(value) < 1e-3 for value in residuals.values())
    with pytest.raises(ValueError, match="edge"):
        noise.fit_rest_speedup({2: 40.0, 6: 40.0})


# rotation groups of the buffer

def case_groups(path=CASES / "buffer_groups.spice"):
    leaves = spectra.flatten(path, "rota_buffer")
    groups = bench.rotation_groups(leaves, spectra.ports(path, "rota_buffer"))
    return {".".join(key): group for key, group in groups.items()}


def test_groups_of_the_case_netlist():
    groups = case_groups()
    print(groups)
    reset = ["x0", "x1", "x2", "x3", "x4", "x5", "x6", "x7", "x8", "x9", "x13", "x14", "cw0"]
    windowed = ["x10", "x11", "x12", "x15", "x16"]
    static = ["x17", "x18", "x19", "x20", "x21", "x22", "x23", "x24", "x25", "rfloat0"]
    assert {name: groups[name] for name in reset} == dict.fromkeys(reset, "reset")
    assert {name: groups[name] for name in windowed} == dict.fromkeys(windowed, "windowed")
    assert {name: groups[name] for name in static} == dict.fromkeys(static, "static")
    assert len(groups) == len(reset) + len(windowed) + len(static)


def test_groups_do_not_depend_on_the_order_of_the_netlist(tmp_path):
    lines = (CASES / "buffer_groups.spice").read_text().splitlines()
    body = [line for line in lines[2:-1] if not line.startswith("*")]
    reversed_case = tmp_path / "reversed.spice"
    reversed_case.write_text("\n".join(lines[:2] + body[::-1] + lines[-1:]) + "\n")
    print("the case netlist with its elements in reverse order")
    assert case_groups(reversed_case) == case_groups()


def test_groups_of_the_schematic():
    groups = case_groups(ROOT / "spice/rota_buffer.sp")
    for pair in range(4):
        for name in ("xma", "xmb", "xmloada", "xmloadb", "xmdumpa", "xmdumpb", "xmina", "xminb", "xmresta",
                     "xmrestb", "xmrestcs"):
            assert groups[f"xpair{pair}.{name}"] == "reset", name
        for name in ("xmtail1", "xmtail2", "xmtail3", "xmsteer", "xmdump"):
            assert groups[f"xpair{pair}.{name}"] == "windowed", name
    counts = {group: list(groups.values()).count(group) for group in bench.GROUPS}
    print(f"schematic: {counts}")
    assert counts["reset"] == 44 and counts["windowed"] == 20
    assert all(groups[name] == "static" for name in groups if not name.startswith("xpair"))


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("X11 xpair0_source tailn0 xpair0_tail", "X11 xpair0_source tailn0 VDD"), "no tail"),
    (lambda text: text.replace("xpair1_gateb", "vbp"), "one side"),
    (lambda text: text.replace("X14 xpair1_pdb xpair1_gateb xpair1_source", "X14 xpair1_pdb xpair1_gateb xpair1_s2"),
     "common source"),
    (lambda text: text.replace("xpair", "xhalf"), "input pairs"),
])
def test_garbled_netlist_fails(tmp_path, damage, message):
    path = tmp_path / "garbled.spice"
    path.write_text(damage((CASES / "buffer_groups.spice").read_text()))
    with pytest.raises(bench.BenchError, match=message):
        case_groups(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spectra.TableError, match="missing"):
        spectra.ports(tmp_path / "absent.spice", "rota_buffer")
    with pytest.raises(spectra.TableError, match="no subcircuit"):
        spectra.ports(CASES / "buffer_groups.spice", "rota_core")


def test_group_parts_of_the_case_table():
    table = spectra.NoiseTable(CASES / "buffer_groups_noise.raw")
    groups = bench.buffer_groups(table, CASES / "buffer_groups.spice")
    print({name: (part.flicker, part.white) for name, part in groups.items()})

    # Output-referred at a gain of 2: input finger and drain switch, steering switch, mirror load and divider
    assert groups["reset"].flicker == pytest.approx((8e-11 + 4e-12) / 4, rel=1e-6)
    assert groups["reset"].white == pytest.approx(4e-16 / 4, rel=1e-6)
    assert groups["windowed"].flicker == pytest.approx(2e-12 / 4, rel=1e-6)
    assert groups["windowed"].white == pytest.approx(1e-16 / 4, rel=1e-6)
    assert groups["static"].flicker == pytest.approx((1.2e-10 + 4e-12) / 4, rel=1e-6)
    assert groups["static"].white == pytest.approx((6e-16 + 8e-16) / 4, rel=1e-6)


def test_group_parts_need_a_reset_source(tmp_path):
    path = tmp_path / "no_reset.raw"
    text = (CASES / "buffer_groups_noise.raw").read_text()
    path.write_text(text.replace("n.xdut.x0.", "n.xdut.x17b.").replace("n.xdut.x5.", "n.xdut.x18b."))
    with pytest.raises(bench.BenchError, match="reset group"):
        bench.buffer_groups(spectra.NoiseTable(path), CASES / "buffer_groups.spice")


def test_bench_figures_of_the_case_table():
    table = spectra.NoiseTable(CASES / "buffer_groups_noise.raw")
    gain, parts = bench.buffer_parts(table, CASES / "buffer_groups.spice")
    groups = bench.buffer_groups(table, CASES / "buffer_groups.spice")
    parameters = noise.Parameters(gain=gain, core=noise.Part(), **groups)
    simulated = float(noise.output_density(1000.0, parameters)) * 10 ** 0.05
    values, density = bench.figures(parameters, parts, simulated, noise.Rotation())
    print(values)
    assert float(values["density_error_db"]) == pytest.approx(0.5, abs=1e-3)
    assert float(values["model_over_ngspice_db"]) == pytest.approx(-0.5, abs=1e-3)
    assert float(values["static_flicker_share_pct"]) == pytest.approx(100 * 31 / 52.5, abs=0.05)
    assert float(values["reset_flicker_share_pct"]) == pytest.approx(100 * 21 / 52.5, abs=0.05)
    assert float(values["windowed_flicker_share_pct"]) == pytest.approx(100 * 0.5 / 52.5, abs=0.05)
    assert float(values["pair_flicker_share_pct"]) == pytest.approx(100 * 20 / 52.5, abs=0.05)
    assert float(values["rest_speedup"]) == pytest.approx(noise.REST_SPEEDUP)

    # Reduction from the shares and the reduction of each group alone
    rotation = noise.Rotation()
    reset = 10 ** (-noise.flicker_reduction_db(parameters_of(reset=1.0), rotation) / 10)
    windowed = 10 ** (-noise.flicker_reduction_db(parameters_of(windowed=1.0), rotation) / 10)
    expected = -10 * math.log10((21 * reset + 0.5 * windowed + 31) / 52.5)
    assert float(values["flicker_reduction_db"]) == pytest.approx(expected, abs=2e-3)
    assert float(values["flicker_reduction_ideal_db"]) > float(values["flicker_reduction_db"])
    assert float(values["flicker_reduction_ideal_db"]) == pytest.approx(-10 * math.log10((31 + 0.5 / 4) / 52.5),
                                                                         abs=0.005)
    assert density.shape == (81, 3) and np.all(density[:, 2] <= density[:, 1])


def parameters_of(**flicker):
    return noise.Parameters(gain=1.0, core=noise.Part(), **{name: noise.Part(value) for name, value in flicker.items()})
