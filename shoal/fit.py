"""Parameters of the behavioural model, fitted to block runs."""

import itertools
import math

import numpy as np


class FitError(Exception):
    pass


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"{name}: empty, nan or inf")
    return values


def _inside(name, value, low, high):
    """Refuse a search's answer that sits on either end of its range."""
    margin = 1e-6 * (high - low)
    if value <= low + margin or value >= high - margin:
        raise FitError(f"{name} lands on its search bound ({value:g}, range {low:g} to {high:g})")
    return value


def golden_section(error, low, high, name, steps=200):
    """Minimum of error(x) on [low, high]; an answer at either end raises FitError."""
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    for _ in range(steps):
        left = b - ratio * (b - a)
        right = a + ratio * (b - a)
        if error(left) < error(right):
            b = right
        else:
            a = left
    return _inside(name, (a + b) / 2, low, high)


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


# post-amplifier shape

def _corner(f, log_corner):
    """0.5 ln(1 + (f/fc)^2) for each corner (rows) at each frequency (columns)."""
    return 0.5 * np.log1p((f[None, :] / 10.0 ** np.asarray(log_corner, dtype=float)[:, None]) ** 2)


def _shape_log(f, log_gain, zeros, poles):
    return log_gain + _corner(f, zeros).sum(axis=0) - _corner(f, poles).sum(axis=0)


def _refine(f, target, log_gain, zeros, poles, steps=300, gain_free=True):
    """Levenberg-Marquardt on log corner frequencies, and log gain unless it is held, least squares in log magnitude."""
    theta = np.concatenate([[log_gain], zeros, poles])
    count = len(zeros)
    signs = np.concatenate([[0.0], np.ones(count), -np.ones(len(poles))])
    free = np.ones(len(theta), dtype=bool)
    free[0] = gain_free

    def residual(values):
        return _shape_log(f, values[0], values[1:1 + count], values[1 + count:]) - target

    cost = float(np.sum(residual(theta) ** 2))
    damping = 1e-3
    for _ in range(steps):
        ratio = (f[None, :] / 10.0 ** theta[1:, None]) ** 2
        jacobian = np.vstack([np.ones_like(f), -signs[1:, None] * math.log(10) * ratio / (1 + ratio)]).T[:, free]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual(theta)
        step = np.zeros_like(theta)
        step[free] = np.linalg.solve(normal + damping * np.diag(np.diag(normal)) + 1e-15 * np.eye(len(gradient)), -gradient)
        # corners are log10 of a frequency, kept within 1 mHz to 1 PHz where a flat direction would run away
        trial = theta + step
        trial[1:] = np.clip(trial[1:], -3.0, 15.0)
        trial_cost = float(np.sum(residual(trial) ** 2))
        if trial_cost < cost:
            done = cost - trial_cost < 1e-14 * max(cost, 1e-30) or trial_cost < 1e-24
            theta, cost = trial, trial_cost
            damping = max(damping / 3, 1e-12)
            if done:
                break
        else:
            damping *= 4
            if damping > 1e12:
                break
    return theta[0], theta[1:1 + count], theta[1 + count:]


def post_amplifier(f, gain, low, high, per_decade=8, dc_gain=None):
    """G, tz and the poles' time constants of G (1 + s tz) / ((1 + s t1)(1 + s t2)(1 + s t3)).

    The gain magnitude is fitted between low and high by least squares in log magnitude, with G
    held at dc_gain when that is given. A model that applies its own DC gain needs it held: with G
    free, a pole-zero pair below low can scale the whole band, which such a model then lacks. A zero
    or pole that the response does not need is left out (time constant 0), so the form holds a
    pole-zero pair, two poles, or both. Corners start from the best point of a grid from a decade
    below low to a decade above high, where 'none' is a point too, and are then refined. A pole
    refined to above that range is dropped, a zero and pole within 1% of each other cancel, and a
    corner below the range raises FitError, because the sweep cannot show it.

    Returns (G, tz, [t1, t2, t3], worst error in percent), with t1 the slowest pole.
    """
    f = _finite("frequency", f)
    gain = _finite("gain", gain)
    if f.shape != gain.shape or np.any(gain <= 0):
        raise FitError("frequency and gain differ in length, or the gain is not positive")
    keep = (f >= low) & (f <= high)
    if np.count_nonzero(keep) < 12:
        raise FitError(f"{np.count_nonzero(keep)} points between {low:g} and {high:g} Hz, at least 12 needed")
    if dc_gain is not None and not dc_gain > 0:
        raise FitError(f"dc gain {dc_gain:g} is not positive")
    f, target = f[keep], np.log(gain[keep])
    if target[-1] - target[0] > math.log(1 / math.sqrt(2)):
        raise FitError(f"the gain does not fall 3 dB between {low:g} and {high:g} Hz, so no pole can be fitted")

    floor, ceiling = math.log10(low) - 1, math.log10(high) + 1
    grid = np.linspace(floor, ceiling, int(round((ceiling - floor) * per_decade)) + 1)
    table = np.vstack([_corner(f, grid), np.zeros_like(f)])
    none = len(grid)
    triples = np.array(list(itertools.combinations_with_replacement(range(none + 1), 3)))
    poles = table[triples].sum(axis=1)
    best = (math.inf, None, None)
    for zero in range(none + 1):
        rest = target[None, :] - table[zero][None, :] + poles
        if dc_gain is None:
            cost = np.sum((rest - rest.mean(axis=1, keepdims=True)) ** 2, axis=1)
        else:
            cost = np.sum((rest - math.log(dc_gain)) ** 2, axis=1)
        k = int(np.argmin(cost))
        if cost[k] < best[0]:
            best = (cost[k], zero, triples[k])
    _, zero, triple = best
    zeros = [grid[zero]] if zero != none else []
    pole_list = [grid[k] for k in triple if k != none]
    if dc_gain is None:
        log_gain = float(np.mean(target - _shape_log(f, 0.0, zeros, pole_list)))
    else:
        log_gain = math.log(dc_gain)

    for _ in range(6):
        if not pole_list:
            raise FitError("no pole is left in the fit")
        log_gain, refined_zeros, refined_poles = _refine(f, target, log_gain, zeros, pole_list, gain_free=dc_gain is None)
        zeros, pole_list = list(refined_zeros), list(refined_poles)
        if min(zeros + pole_list) < floor:
            raise FitError(f"a corner at {10 ** min(zeros + pole_list):g} Hz lies below the sweep")
        changed = False
        if zeros and zeros[0] > ceiling:
            zeros, changed = [], True
        above = [pole for pole in pole_list if pole > ceiling]
        if above:
            pole_list, changed = [pole for pole in pole_list if pole <= ceiling], True
        if zeros and pole_list:
            nearest = min(pole_list, key=lambda pole: abs(pole - zeros[0]))
            if abs(nearest - zeros[0]) < math.log10(1.01):
                pole_list.remove(nearest)
                zeros, changed = [], True
        if not changed:
            break
    else:
        raise FitError("the post-amplifier fit does not settle on a set of corners")
    if not pole_list:
        raise FitError("no pole is left in the fit")

    worst = 100 * (math.exp(float(np.max(np.abs(_shape_log(f, log_gain, zeros, pole_list) - target)))) - 1)
    constants = sorted((1 / (2 * math.pi * 10 ** pole) for pole in pole_list), reverse=True)
    constants += [0.0] * (3 - len(constants))
    tz = 1 / (2 * math.pi * 10 ** zeros[0]) if zeros else 0.0
    return math.exp(log_gain), tz, constants, worst


# post-amplifier limit

def tanh_limit(x, y, slope):
    """Limit L of y = L tanh(slope x / L) that fits a swept transfer, with the slope at its middle known.

    The curve is centred on its value at x = 0 first. L is found by golden-section search on the
    squared error, between a fifth of the swing and 50 times it.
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

    return abs(golden_section(error, 0.2 * span, 50 * span, "tanh limit"))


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
    a, b = low, high
    for _ in range(200):
        middle = (a + b) / 2
        if mismatch(middle) > 0:
            b = middle
        else:
            a = middle
    vt = _inside("sink threshold", (a + b) / 2, low, high)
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


# seeded noise

def shaped_noise(f, density, step, count, seed):
    """Samples, `step` apart, of a current noise whose one-sided density follows density(f) in A/sqrt(Hz).

    Seeded white samples are filtered in one FFT by density(f) / sqrt(2 step), which gives that
    density below the samples' Nyquist frequency. The PWL source ramps from sample to sample,
    which weights the density by sinc^2(f step), so the filter also divides that out. The
    density is interpolated in log-log between the given points and must reach Nyquist; the
    mean is removed.
    """
    f = _finite("frequency", f)
    density = _finite("density", density)
    if f.shape != density.shape or f.size < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise FitError("noise spectrum: frequencies must rise from above zero, one density each")
    if np.any(density < 0):
        raise FitError("noise spectrum: negative density")
    if step <= 0 or count < 2:
        raise FitError("noise needs a step and at least two samples")
    nyquist = 0.5 / step
    if f[-1] < nyquist * (1 - 1e-9):
        raise FitError(f"noise spectrum ends at {f[-1]:g} Hz, below the samples' Nyquist frequency {nyquist:g} Hz")

    bins = np.fft.rfftfreq(count, step)
    shaped = np.exp(np.interp(np.log(np.maximum(bins, f[0])), np.log(f), np.log(np.maximum(density, 1e-300))))
    shaped /= np.sinc(bins * step) ** 2
    shaped[0] = 0.0
    white = np.random.default_rng(seed).standard_normal(count)
    return np.fft.irfft(np.fft.rfft(white) * shaped, count) / math.sqrt(2 * step)
