"""Parameters of the behavioural model, fitted to block runs."""

import math

import numpy as np


class FitError(Exception):
    pass


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"{name}: empty, nan or inf")
    return values


def second_order(f, magnitude, top=None):
    """Z0, fn and Q of Z0 / (1 - (f/fn)^2 + j f/(Q fn)) fitted to a magnitude response.

    1/|H|^2 = a + b f^2 + c f^4 is linear in a, b and c, so the fit is one least-squares
    solve, weighted for equal relative error. Points above `top` are left out, because the
    poles beyond the second order bend the response there.
    """
    f = _finite("frequency", f)
    magnitude = _finite("magnitude", magnitude)
    if f.shape != magnitude.shape:
        raise FitError("frequency and magnitude differ in length")
    if np.any(magnitude <= 0):
        raise FitError("magnitude must be positive")
    keep = f <= top if top else np.ones_like(f, dtype=bool)
    if np.count_nonzero(keep) < 5:
        raise FitError(f"{np.count_nonzero(keep)} points to fit, at least 5 needed")
    x = f[keep] / f[keep].max()
    target = 1 / magnitude[keep] ** 2
    basis = np.vstack([np.ones_like(x), x ** 2, x ** 4]).T / target[:, None]
    (a, b, c), *_ = np.linalg.lstsq(basis, np.ones_like(x), rcond=None)
    if a <= 0 or c <= 0:
        raise FitError(f"response is not second order (a={a:g}, c={c:g})")
    q_term = b / math.sqrt(a * c) + 2
    if q_term <= 0:
        raise FitError("no real Q fits the response")
    z0 = 1 / math.sqrt(a)
    fn = f[keep].max() * (a / c) ** 0.25
    return z0, fn, 1 / math.sqrt(q_term)


def second_order_bandwidth(fn, q):
    """-3 dB frequency of a second-order low-pass."""
    if fn <= 0 or q <= 0:
        raise FitError(f"fn and q must be positive (fn {fn:g}, q {q:g})")
    k = 1 - 1 / (2 * q * q)
    return fn * math.sqrt(k + math.sqrt(k * k + 1))


def single_pole(f, ratio, low=None, high=None):
    """Pole of G / sqrt(1 + (f/fp)^2) fitted to a gain magnitude between low and high, G through its first point.

    The error is taken in log magnitude, so every decade counts alike. fp is found by
    golden-section search over three decades about the sweep.
    """
    f = _finite("frequency", f)
    ratio = _finite("gain", ratio)
    if f.shape != ratio.shape or np.any(ratio <= 0):
        raise FitError("frequency and gain differ in length, or the gain is not positive")
    keep = (f >= (low or f[0])) & (f <= (high or f[-1]))
    if np.count_nonzero(keep) < 5:
        raise FitError(f"{np.count_nonzero(keep)} points to fit, at least 5 needed")
    f, ratio = f[keep], ratio[keep]

    def error(log_pole):
        pole = 10 ** log_pole
        model = ratio[0] * math.hypot(1, f[0] / pole) / np.hypot(1, f / pole)
        return float(np.sum(np.log(model / ratio) ** 2))

    low_log, high_log = math.log10(f[0]) - 1, math.log10(f[-1]) + 2
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(200):
        a = high_log - golden * (high_log - low_log)
        b = low_log + golden * (high_log - low_log)
        if error(a) < error(b):
            high_log = b
        else:
            low_log = a
    return 10 ** ((low_log + high_log) / 2)


def tanh_limit(x, y, slope):
    """Limit L of y = L tanh(slope x / L) that fits a swept transfer, with the slope at its middle known.

    The curve is centred on its value at x = 0 first. L is found by golden-section search on the
    squared error.
    """
    x = _finite("sweep", x)
    y = _finite("transfer", y)
    if x.shape != y.shape or x.size < 5:
        raise FitError("sweep and transfer differ in length or are too short")
    if slope == 0 or not math.isfinite(slope):
        raise FitError(f"slope {slope:g} is not usable")
    y = y - np.interp(0.0, x, y)
    span = float(np.max(np.abs(y)))
    if span == 0:
        raise FitError("transfer is flat")

    def error(limit):
        return float(np.sum((y - limit * np.tanh(slope * x / limit)) ** 2))

    low, high = 0.2 * span, 50 * span
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(200):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if error(a) < error(b):
            high = b
        else:
            low = a
    return abs((low + high) / 2)


def sink_law(v1, i1, v2, i2, width=0.05):
    """k and vt of i = k (w ln(1 + exp((v - vt)/w)))^2 through two points of the sink."""
    if not (0 < i1 < i2) or not (v1 < v2):
        raise FitError(f"sink points must rise together ({v1:g} V {i1:g} A, {v2:g} V {i2:g} A)")

    def overdrive(v, vt):
        return width * math.log1p(math.exp((v - vt) / width))

    def mismatch(vt):
        return (overdrive(v2, vt) / overdrive(v1, vt)) ** 2 - i2 / i1

    low, high = v1 - 2.0, v1 + 0.2
    if mismatch(low) > 0 or mismatch(high) < 0:
        raise FitError("no threshold fits the two sink points")
    for _ in range(200):
        middle = (low + high) / 2
        if mismatch(middle) > 0:
            high = middle
        else:
            low = middle
    vt = (low + high) / 2
    return i1 / overdrive(v1, vt) ** 2, vt


def comparator_lags(rise_delay, fall_delay, last_stage=100e-12):
    """Lags of the model's decision: a shared one for the delay, and rise and fall ones for the skew.

    An exponential reaches its midpoint after tau ln 2, so each delay is split as
    (tau_a + tau_last) ln 2, with the fall's last stage at `last_stage`.
    """
    if rise_delay <= 0 or fall_delay <= 0:
        raise FitError(f"delays must be positive (rise {rise_delay:g}, fall {fall_delay:g})")
    tau_f = last_stage
    tau_r = last_stage + (rise_delay - fall_delay) / math.log(2)
    if tau_r <= 0:
        raise FitError("rise is too much faster than fall for the last stage")
    tau_a = fall_delay / math.log(2) - tau_f
    if tau_a <= 0:
        raise FitError("fall delay is shorter than the last stage")
    return tau_a, tau_r, tau_f


def noise_samples(density, step, count, seed):
    """Samples of a white current noise of one-sided density `density` (A/sqrt(Hz)), held at `step`.

    The variance of a sequence at rate 1/step is density^2 / (2 step) for the same one-sided
    density below the rate's Nyquist frequency.
    """
    if density < 0 or step <= 0 or count < 2:
        raise FitError("noise needs a density, a step and at least two samples")
    generator = np.random.default_rng(seed)
    return generator.standard_normal(count) * density / math.sqrt(2 * step)


def high_fraction(t, v, threshold, start, stop):
    """Share of [start, stop] during which v is above threshold, in percent.

    It reads 0 or 100 for a clock that has stopped, where a per-cycle duty has no cycles.
    """
    t = _finite("time", t)
    v = _finite("clock", v)
    if t[0] > start or t[-1] < stop or stop <= start:
        raise FitError(f"record {t[0]:g} to {t[-1]:g} s does not hold {start:g} to {stop:g} s")
    grid = np.linspace(start, stop, int((stop - start) / 1e-12) + 1)
    return 100 * float(np.mean(np.interp(grid, t, v) > threshold))


def edge_jitter(times, period):
    """RMS of the rising edges' deviation from a straight line at the given nominal period, in seconds."""
    times = _finite("edges", times)
    if times.size < 10:
        raise FitError(f"{times.size} edges, at least 10 needed")
    index = np.round((times - times[0]) / period)
    slope, intercept = np.polyfit(index, times, 1)
    return float(np.std(times - (slope * index + intercept)))
