"""Switched-bias trap noise model"""
from dataclasses import dataclass, field

import numpy as np

# Largest rest decay kept finite. exp(-700) is zero in double precision, so an ideal
# reset needs no special case and no inf arithmetic.
FULL_RESET = 700.0

IDEAL_RESET = np.inf

# Rest speedup of every trap, from fit_rest_speedup(). It fits the multistage reductions
# measured at f_s = 1 kHz in Section IV of K. Jainwal, M. Sarkar and K. Shah, "Analysis and
# Validation of Low-Frequency Noise Reduction in MOSFET Circuits Using Variable Duty Cycle
# Switched Biasing" (IEEE J. Electron Devices Society, 2018).
REST_SPEEDUP = 2.62

# Section IV of the same paper: n stages switched at f_s = 1 kHz, each on for T / n, and
# the flicker power over 10 to 40 Hz against one device always on
REFERENCE_PERIOD = 1e-3
REFERENCE_REDUCTIONS_DB = {2: 5.9, 6: 12.3}


# divided differences of exp

def phi1(z):
    """(exp(z) - 1) / z, with its limit 1 at z = 0."""
    z = np.asarray(z, dtype=complex)
    small = np.abs(z) < 1e-5
    safe = np.where(small, 1.0, z)
    return np.where(small, 1 + z / 2 + z * z / 6, np.expm1(safe) / safe)


def exp_difference(a, b):
    """exp[a, b] = (exp(a) - exp(b)) / (a - b)."""
    a, b = np.broadcast_arrays(np.asarray(a, dtype=complex), np.asarray(b, dtype=complex))

    # Expand about the point with the larger real part, so that nothing overflows.
    top = np.where(a.real >= b.real, a, b)
    low = np.where(a.real >= b.real, b, a)
    return np.exp(top) * phi1(low - top)


def exp_second_difference(a, b, c, terms=30):
    """exp[a, b, c], the integral of exp(a x + b y + c (1 - x - y)) over the unit simplex."""
    a, b, c = np.broadcast_arrays(*(np.asarray(point, dtype=complex) for point in (a, b, c)))

    # Put the two points furthest apart at the ends, where they form the denominator.
    gaps = np.stack([np.abs(a - c), np.abs(a - b), np.abs(b - c)])
    widest = np.argmax(gaps, axis=0)
    first = np.choose(widest, [a, a, b])
    middle = np.choose(widest, [b, c, a])
    last = np.choose(widest, [c, b, c])
    spread = np.max(gaps, axis=0)

    result = np.empty_like(first)

    # Close points: Taylor series about their mean
    close = spread < 1
    mean = (first[close] + middle[close] + last[close]) / 3
    x, y, z = first[close] - mean, middle[close] - mean, last[close] - mean
    h_one, h_two, h_three = np.ones_like(x), np.ones_like(x), np.ones_like(x)
    series = 0.5 * h_three
    factorial = 2.0
    for k in range(1, terms):
        h_one = h_one * x
        h_two = h_one + y * h_two
        h_three = h_two + z * h_three
        factorial *= k + 2
        series = series + h_three / factorial
    result[close] = np.exp(mean) * series

    # Distant points: recurrence of divided differences
    far = ~close
    result[far] = (exp_difference(first[far], middle[far]) - exp_difference(middle[far], last[far])) / (
        first[far] - last[far])
    return result


# one trap

def occupancy(capture_time, emission_time):
    """Stationary probability that a trap is full, and its relaxation rate."""
    capture_rate = 1 / np.asarray(capture_time, dtype=float)
    emission_rate = 1 / np.asarray(emission_time, dtype=float)
    rate = capture_rate + emission_rate
    return capture_rate / rate, rate


def static_trap_spectrum(frequency, capture_time, emission_time):
    """One-sided RTS spectrum of a trap under constant bias, in occupancy squared per Hz.

    S(f) = 4 p (1 - p) lambda / (lambda^2 + omega^2), a Lorentzian with its corner at
    lambda / (2 pi), where lambda is the sum of the capture and emission rates.
    """
    p, rate = occupancy(capture_time, emission_time)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 4 * p * (1 - p) * rate / (rate**2 + omega**2)


def switched_trap_spectrum(frequency, capture_time, emission_time, on_time, period, rest_speedup=REST_SPEEDUP,
                           reset=True):
    """One-sided RTS spectrum of a trap seen only while its device is on.

    The device is on for on_time of every period and at rest for the remainder. While
    on, the trap is a two-state Markov process (capture and emission times). With reset,
    the trap captures nothing at rest and empties at rest_speedup times its emission
    rate, so an infinite speedup empties every trap at once (the ideal reset). Without
    reset, the device stays biased at rest and only its output is cut off, so the trap
    keeps its on-time rates. The occupancy at the start of each on-time is the periodic
    steady state. The spectrum is the Fourier transform of the autocovariance of the
    windowed occupancy, averaged over one period, and includes the correlation carried
    from one on-time to the next by a trap that the rest did not empty.
    """
    f = np.atleast_1d(np.asarray(frequency, dtype=float))[:, None]
    p, rate = occupancy(capture_time, emission_time)
    p, rate = np.atleast_1d(p)[None, :], np.atleast_1d(rate)[None, :]
    emission_time = np.atleast_1d(np.asarray(emission_time, dtype=float))[None, :]
    omega = 2 * np.pi * f
    on, rest = float(on_time), float(period) - float(on_time)
    if on <= 0 or rest < 0:
        raise ValueError("the on-time must be positive and no longer than the period")
    if not rest_speedup > 0:
        raise ValueError("the rest speedup must be positive")

    # decay over the on-time and the rest
    on_decay = rate * on
    if rest == 0:
        rest_decay = np.zeros_like(rate)
    elif reset:
        rest_decay = np.minimum(rest * rest_speedup / emission_time, FULL_RESET)
    else:
        rest_decay = np.minimum(rate * rest, FULL_RESET)
    beta = np.exp(-rest_decay)

    # occupancy at the start of an on-time, periodic steady state
    if reset:
        start = p * -np.expm1(-on_decay) * beta / -np.expm1(-on_decay - rest_decay)
    else:
        start = p
    offset = start - p

    # variance during the on-time, v(t) = c0 + c1 exp(-rate t) + c2 exp(-2 rate t)
    terms = [(0, p * (1 - p)), (1, (1 - 2 * p) * offset), (2, -offset**2)]
    s = rate + 1j * omega

    # same on-time
    same = sum(c * on**2 * exp_second_difference(-k * on_decay, -s * on, 0.0) for k, c in terms)
    same = 2 / period * same.real

    # later on-times, a geometric series over the periods in between
    leaving = sum(c * on * exp_difference((1j * omega - k * rate) * on, -on_decay) for k, c in terms)
    entering = on * exp_difference(-s * on, 0.0)
    turn = np.exp(-1j * omega * period)
    carried = beta * turn * leaving * entering / -np.expm1(-on_decay - rest_decay - 1j * omega * period)
    later = 2 / period * carried.real

    # one side, per Hz
    return 2 * (same + later)


# trap distribution

def trap_time_constants(shortest=1e-10, longest=1e3, per_decade=10):
    """Time constants spread evenly in log, and the width in ln(tau) that each stands for."""
    decades = np.log10(longest / shortest)
    count = int(round(decades * per_decade)) + 1
    time_constants = np.logspace(np.log10(shortest), np.log10(longest), count)
    return time_constants, np.full(count, np.log(10) / per_decade)


@dataclass
class TrapSet:
    """Log-uniform traps with one ratio of capture to emission time and one rest speedup."""

    shortest: float = 1e-10
    longest: float = 1e3
    per_decade: int = 10
    capture_to_emission: float = 1.0
    rest_speedup: float = REST_SPEEDUP

    def times(self):
        """Capture and emission times whose rates add up to 1 / tau, and the weights."""
        time_constants, weights = trap_time_constants(self.shortest, self.longest, self.per_decade)
        emission = time_constants * (1 + 1 / self.capture_to_emission)
        capture = emission * self.capture_to_emission
        return capture, emission, weights

    def occupancy_variance(self):
        p = 1 / (1 + self.capture_to_emission)
        return p * (1 - p)


def flicker_spectrum(frequency, coefficient, on_time, period, traps=None, reset=True):
    """Flicker of one device path, switched, in V^2/Hz.

    The log-uniform traps superpose to occupancy_variance / f while always on, so a
    density of coefficient / occupancy_variance traps per unit ln(tau) makes the
    frozen path equal coefficient / f, the measured flicker of the frozen device.
    """
    traps = traps or TrapSet()
    capture, emission, weights = traps.times()
    density = coefficient / traps.occupancy_variance()
    spectra = switched_trap_spectrum(frequency, capture, emission, on_time, period, traps.rest_speedup, reset)
    return (density * spectra @ weights).reshape(np.shape(frequency))


def rotating_flicker(frequency, coefficient, paths, period, traps=None, reset=True):
    """Flicker of paths uncorrelated device paths, each on for period / paths, in V^2/Hz."""
    return paths * flicker_spectrum(frequency, coefficient, period / paths, period, traps, reset)


# whole IP

@dataclass
class Part:
    """Input-referred noise of one part, flicker / f plus white, in V^2 and V^2/Hz."""

    flicker: float = 0.0
    white: float = 0.0

    def density(self, frequency):
        return self.flicker / np.asarray(frequency, dtype=float) + self.white


@dataclass
class Parameters:
    """Noise of the frozen IP at one corner, referred to the buffer input (VREF).

    The buffer is split by what rotation does to its devices: reset holds those that
    rest at zero gate-source voltage with their pair, windowed those that stay biased
    but reach the output only while their pair is on, and static all the others.
    """

    gain: float
    core: Part
    reset: Part = field(default_factory=Part)
    windowed: Part = field(default_factory=Part)
    static: Part = field(default_factory=Part)

    def buffer_groups(self):
        return {"reset": self.reset, "windowed": self.windowed, "static": self.static}


@dataclass
class Rotation:
    """Paths that take turns and the clock that advances them."""

    paths: int = 4
    clock: float = 1e6
    traps: TrapSet = field(default_factory=TrapSet)

    @property
    def on_time(self):
        return 1 / self.clock

    @property
    def period(self):
        return self.paths / self.clock


def buffer_flicker(frequency, parameters, rotation=None):
    """Input-referred flicker of the buffer, frozen on one pair or rotating."""
    f = np.asarray(frequency, dtype=float)
    if rotation is None:
        return sum(part.flicker for part in parameters.buffer_groups().values()) / f

    # Put the windowed groups through the trap model
    reset = rotating_flicker(f, parameters.reset.flicker, rotation.paths, rotation.period, rotation.traps)
    windowed = rotating_flicker(f, parameters.windowed.flicker, rotation.paths, rotation.period, rotation.traps,
                                reset=False)
    return reset + windowed + parameters.static.flicker / f


def output_density(frequency, parameters, rotation=None):
    """Output noise density of the whole IP in V^2/Hz, frozen or rotating.

    White noise does not change with rotation, because one path is always on.
    """
    f = np.asarray(frequency, dtype=float)
    white = parameters.core.white + sum(part.white for part in parameters.buffer_groups().values())
    core_flicker = parameters.core.flicker / f
    return parameters.gain**2 * (core_flicker + buffer_flicker(f, parameters, rotation) + white)


def band_power(frequency, density):
    """Integral of a density over a frequency grid, trapezoidal rule."""
    f = np.asarray(frequency, dtype=float)
    d = np.asarray(density, dtype=float)
    return float(np.sum((d[1:] + d[:-1]) * np.diff(f)) / 2)


def flicker_reduction_db(parameters, rotation, low=10.0, high=40.0, points=61):
    """Input-referred flicker power of the frozen buffer over that of the rotating one."""
    f = np.linspace(low, high, points)
    frozen = band_power(f, buffer_flicker(f, parameters))
    rotating = band_power(f, buffer_flicker(f, parameters, rotation))
    if not (frozen > 0 and rotating > 0):
        raise ValueError("the buffer has no flicker to compare")
    return 10 * np.log10(frozen / rotating)


def flicker_shares(parameters, low=10.0, high=40.0, points=61):
    """Share of each group in the frozen buffer's input-referred flicker power over a band."""
    f = np.linspace(low, high, points)
    powers = {name: band_power(f, np.full_like(f, part.flicker) / f)
              for name, part in parameters.buffer_groups().items()}
    total = sum(powers.values())
    if not total > 0:
        raise ValueError("the buffer has no flicker to share")
    return {name: power / total for name, power in powers.items()}


# rest speedup from the reference's measurements

def reference_reduction_db(stages, rest_speedup):
    """Reduction that the model predicts for the multistage source follower of Section IV."""
    parameters = Parameters(gain=1.0, core=Part(), reset=Part(flicker=1.0))
    rotation = Rotation(paths=stages, clock=stages / REFERENCE_PERIOD, traps=TrapSet(rest_speedup=rest_speedup))
    return flicker_reduction_db(parameters, rotation)


def fit_rest_speedup(measured=None, low=0.1, high=1000.0, grid=41, steps=30):
    """Rest speedup that fits the reference's measured reductions, and its residuals in dB.

    Least squares in dB over the measured points. A log grid from low to high picks the
    best cell, and a golden-section search of a fixed number of steps refines it.
    """
    measured = measured or REFERENCE_REDUCTIONS_DB

    def cost(log_speedup):
        return sum((reference_reduction_db(stages, 10**log_speedup) - value)**2 for stages, value in measured.items())

    # Pick the best cell of a coarse grid
    points = np.linspace(np.log10(low), np.log10(high), grid)
    costs = [cost(point) for point in points]
    best = int(np.argmin(costs))
    if best in (0, grid - 1):
        raise ValueError(f"the best rest speedup lies at the edge of {low:g} to {high:g}")
    left, right = points[best - 1], points[best + 1]

    # Refine it by golden section
    ratio = (np.sqrt(5) - 1) / 2
    inner_left, inner_right = right - ratio * (right - left), left + ratio * (right - left)
    cost_left, cost_right = cost(inner_left), cost(inner_right)
    for _ in range(steps):
        if cost_left < cost_right:
            right, inner_right, cost_right = inner_right, inner_left, cost_left
            inner_left = right - ratio * (right - left)
            cost_left = cost(inner_left)
        else:
            left, inner_left, cost_left = inner_left, inner_right, cost_right
            inner_right = left + ratio * (right - left)
            cost_right = cost(inner_right)

    speedup = float(10 ** ((left + right) / 2))
    residuals = {stages: reference_reduction_db(stages, speedup) - value for stages, value in measured.items()}
    return speedup, residuals
