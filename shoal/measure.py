"""Figures of the receiver's testbenches, read from ngspice wrdata files."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# wrdata files

def read_wrdata(path, traces):
    """Return (x, [y1, y2, ...]) from a wrdata file that holds `traces` vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: waveform file is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number row: {line.strip()[:60]}") from None
        if len(values) != 2 * traces:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {2 * traces}")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows, too short to measure")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    x = data[:, 0]
    if np.any(np.diff(x) < 0):
        raise MeasureError(f"{path}: sweep variable is not monotonic")
    return x, [data[:, 2 * k + 1] for k in range(traces)]


# transient

def crossings(t, v, level, rising):
    """Times at which v crosses level upward (rising) or downward, linearly interpolated."""
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cycles(t, v, level):
    """Whole cycles from one rising edge to the next: (start, end, high time)."""
    rises = crossings(t, v, level, rising=True)
    falls = crossings(t, v, level, rising=False)
    result = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise MeasureError(f"cycle from {start * 1e9:.3f} ns has {len(inside)} falling edges")
        result.append((start, end, inside[0] - start))
    return result


def duty_figures(t, v, vdd, start, stop, low=46.0, high=54.0):
    """Per-cycle duty, frequency and settling of a clock waveform.

    Cycles lying wholly in [start, stop] give the extremes and the mean of duty
    and the mean frequency. settle is the start of the first cycle after which every cycle
    of the record stays within [low, high] percent; it is the record's end when
    the last cycle is out of that band.
    """
    every = cycles(t, v, vdd / 2)
    window = [cycle for cycle in every if cycle[0] >= start and cycle[1] <= stop]
    if len(window) < 2:
        raise MeasureError(f"{len(window)} whole cycles between {start * 1e9:g} and {stop * 1e9:g} ns")
    duty = [100 * high_time / (end - begin) for begin, end, high_time in window]
    periods = [end - begin for begin, end, _ in window]

    settle = None
    for begin, end, high_time in every:
        inside = low <= 100 * high_time / (end - begin) <= high
        if not inside:
            settle = None
        elif settle is None:
            settle = begin
    if settle is None:
        settle = t[-1]

    return {
        "duty_min_pct": min(duty),
        "duty_max_pct": max(duty),
        "duty_mean_pct": float(np.mean(duty)),
        "freq_mhz": 1e-6 / np.mean(periods),
        "settle_ns": settle * 1e9,
        "cycles": len(window),
    }


def recovery_figures(t, v, vdd, event, low=46.0, high=54.0):
    """Recovery of a clock after an event at time `event` (light back, or a step in light).

    recovery is the time from the event to the start of the first whole cycle
    after which every cycle of the record has one falling edge and a duty
    within [low, high] percent, or zero where no cycle after the event leaves
    that band. gap is the longest time after the event without an edge of
    either sense, counted up to the record's end.
    """
    level = vdd / 2
    rises = crossings(t, v, level, rising=True)
    falls = crossings(t, v, level, rising=False)
    if not t[0] < event < t[-1]:
        raise MeasureError(f"event at {event * 1e9:g} ns lies outside the record")
    if np.count_nonzero(rises > event) < 2:
        raise MeasureError(f"fewer than two rising edges after {event * 1e9:g} ns")

    settle = None
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        good = len(inside) == 1 and low <= 100 * (inside[0] - start) / (end - start) <= high
        if not good:
            settle = None
        elif settle is None:
            settle = start
    if settle is None:
        settle = t[-1]

    edges = np.sort(np.concatenate([rises, falls]))
    after = edges[edges > event]
    marks = np.concatenate([[event], after, [t[-1]]])
    return {
        "recovery_ns": max(0.0, settle - event) * 1e9,
        "gap_ns": float(np.max(np.diff(marks))) * 1e9,
    }


def settle_time(t, y, start, stop, tolerance=0.05, period=4e-9, step=10e-12):
    """Time after which y, averaged over one period, stays within tolerance of its average over [start, stop].

    The average over a period takes out what the light itself puts on a common mode.
    """
    final = average(t, y, start, stop)
    if final == 0:
        raise MeasureError("the settled value is zero")
    grid = np.arange(t[0], t[-1], step)
    width = int(round(period / step))
    if len(grid) <= width:
        raise MeasureError("the record is shorter than one period")
    running = np.convolve(np.interp(grid, t, y), np.ones(width) / width, mode="valid")
    ends = grid[width - 1:]
    outside = np.nonzero(np.abs(running - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return float(ends[0])
    if outside[-1] == len(ends) - 1:
        raise MeasureError("the record ends outside the settled band")
    return float(ends[outside[-1] + 1])


def average(t, y, start, stop):
    """Time average of y over [start, stop]."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start * 1e9:g} and {stop * 1e9:g} ns")
    return np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def peak_to_peak(t, y, start, stop):
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise MeasureError("no points in the window")
    return float(np.max(y[inside]) - np.min(y[inside]))


# small signal

def _at_frequency(f, y, target):
    if not f[0] <= target <= f[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    return float(np.interp(np.log10(target), np.log10(f), y))


def transimpedance_figures(f, magnitude, midband=100e6, top=10e9):
    """zt at midband, the first -3 dB crossing above it, peaking above it, and the bump below it.

    The DC-restore loop's own bump lies below midband and is reported apart,
    so it never counts as TIA peaking.
    """
    if np.any(magnitude <= 0):
        raise MeasureError("transimpedance magnitude is zero or negative")
    decibel = 20 * np.log10(magnitude)
    zt = _at_frequency(f, decibel, midband)

    above = f >= midband
    relative = decibel[above] - zt
    below_3db = np.nonzero(relative < -3)[0]
    if len(below_3db) == 0:
        raise MeasureError("no -3 dB crossing above midband in the sweep")
    k = below_3db[0]
    if k == 0:
        raise MeasureError("response is already 3 dB down at midband")
    fa, fb = np.log10(f[above][k - 1]), np.log10(f[above][k])
    ra, rb = relative[k - 1], relative[k]
    bandwidth = 10 ** (fa + (-3 - ra) * (fb - fa) / (rb - ra))

    span = (f >= midband) & (f <= top)
    peaking = max(0.0, float(np.max(decibel[span]) - zt))
    low = f < midband
    bump = float(np.max(decibel[low]) - zt) if np.any(low) else 0.0
    return {"zt_dbohm": zt, "bw_mhz": bandwidth / 1e6, "peaking_db": peaking, "loop_bump_db": bump}


def loop_phase(gain):
    """Unwrapped phase of a loop gain in degrees."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # the loop integrates, so its phase starts near -90 degrees; fold the start into (-180, 180]
    phase -= 360 * np.round(phase[0] / 360)
    return phase


def loop_figures(f, gain):
    """Unity-gain frequency and phase margin of a loop gain T (negative feedback: 1 + T)."""
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero somewhere in the sweep")
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the start of the sweep")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(falls) == 0:
        raise MeasureError("loop gain never falls through 1 in the sweep")
    k = falls[0]
    la, lb = np.log10(f[k]), np.log10(f[k + 1])
    ma, mb = np.log10(magnitude[k]), np.log10(magnitude[k + 1])
    crossing = la + (0 - ma) * (lb - la) / (mb - ma)
    phase_at = np.interp(crossing, np.log10(f), loop_phase(gain))
    margin = (180 + phase_at + 180) % 360 - 180
    return {"ugf_mhz": 10 ** crossing / 1e6, "pm_deg": margin}


def integrated_noise(f, density):
    """Square root of the integral of a noise density (V/sqrt(Hz)) over the sweep."""
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    return math.sqrt(np.trapezoid(density ** 2, f))


def input_referred_noise(f, density, f_gain, gain, midband=100e6):
    """Output noise integrated over the sweep, over the transimpedance at midband, in A rms."""
    zt = _at_frequency(f_gain, np.abs(gain), midband)
    if zt <= 0:
        raise MeasureError("transimpedance at midband is zero")
    return integrated_noise(f, density) / zt


def offset_figures(current, clock, vdd):
    """Input current, as a step from the held operating point, at which the clock changes state."""
    level = vdd / 2
    side = clock > level
    changes = np.nonzero(side[:-1] != side[1:])[0]
    if len(changes) == 0:
        raise MeasureError("the clock never changes state in the input sweep")
    if len(changes) > 1:
        raise MeasureError(f"the clock changes state {len(changes)} times in the input sweep")
    k = changes[0]
    i0, i1 = current[k], current[k + 1]
    v0, v1 = clock[k], clock[k + 1]
    return i0 + (level - v0) * (i1 - i0) / (v1 - v0)


def loop_offset(current, difference):
    """Input-referred share of the offset left by the loop: V(pap, pan) at the held point over Z.

    Light pulls pap below pan, so Z is the negative slope of the difference
    against the input current, taken at the held point (a step of zero).
    """
    if not current[0] < 0 < current[-1]:
        raise MeasureError("the input sweep does not straddle the held point")
    k = np.searchsorted(current, 0.0)
    slope = (difference[k] - difference[k - 1]) / (current[k] - current[k - 1])
    if slope >= 0:
        raise MeasureError("V(pap, pan) does not fall as the input current rises")
    return float(np.interp(0.0, current, difference)) / -slope


def first_fall(f, magnitude):
    """First frequency at which a response falls 3 dB below its first point, by log interpolation."""
    if np.any(magnitude <= 0):
        raise MeasureError("response magnitude is zero or negative")
    relative = 20 * np.log10(magnitude / magnitude[0])
    below = np.nonzero(relative < -3)[0]
    if len(below) == 0:
        raise MeasureError("no -3 dB crossing in the sweep")
    k = below[0]
    fa, fb = np.log10(f[k - 1]), np.log10(f[k])
    ra, rb = relative[k - 1], relative[k]
    return 10 ** (fa + (-3 - ra) * (fb - fa) / (rb - ra))


def slope_at_zero(x, y):
    """dy/dx at x = 0 of a swept transfer, from the two points either side."""
    if not x[0] < 0 < x[-1]:
        raise MeasureError("the sweep does not straddle zero")
    k = int(np.searchsorted(x, 0.0))
    high = k + 1 if x[k] == 0 else k
    return float((y[high] - y[k - 1]) / (x[high] - x[k - 1]))


def decision_figures(t, decision, clock, vdd, z, start, stop, step_ua=0.1):
    """Duty moved per uA of input offset, and clk's skew, from the decision waveform.

    decision is pan - pap, which rises with the light, and clk is high while it is
    positive. An input offset of i moves the decision level by z i, so the duty
    moved per uA is the change in the share of time that decision stays above
    -z i and +z i, over 2 i. Skew is clk's rise delay from the decision's upward
    crossing less its fall delay from the downward one, averaged over the window.
    """
    if z <= 0:
        raise MeasureError(f"transimpedance {z:g} Ohm is not positive")
    shift = z * step_ua * 1e-6
    grid = np.arange(start, stop, 0.25e-12)
    if t[0] > start or t[-1] < stop:
        raise MeasureError(f"record {t[0] * 1e9:g} to {t[-1] * 1e9:g} ns does not hold the window")
    sampled = np.interp(grid, t, decision)
    more = np.mean(sampled > -shift)
    less = np.mean(sampled > shift)
    per_ua = 100 * (more - less) / (2 * step_ua)

    ups = crossings(t, decision, 0.0, rising=True)
    downs = crossings(t, decision, 0.0, rising=False)
    rises = crossings(t, clock, vdd / 2, rising=True)
    falls = crossings(t, clock, vdd / 2, rising=False)

    def delays(causes, effects):
        found = []
        for cause in causes[(causes >= start) & (causes <= stop)]:
            after = effects[effects > cause]
            if len(after) == 0 or after[0] - cause > PERIOD / 2:
                raise MeasureError(f"no clk edge within half a period of the crossing at {cause * 1e9:.3f} ns")
            found.append(after[0] - cause)
        if len(found) < 2:
            raise MeasureError(f"{len(found)} crossings of the decision in the window")
        return float(np.mean(found))

    rise_delay, fall_delay = delays(ups, rises), delays(downs, falls)
    return {"duty_per_ua_pct": per_ua, "rise_delay_ps": 1e12 * rise_delay, "fall_delay_ps": 1e12 * fall_delay,
            "skew_ps": 1e12 * (rise_delay - fall_delay)}


# clock figures of a model transient

def _finite_trace(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} is empty or holds a value that is not finite")
    return values


def high_fraction(t, v, threshold, start, stop):
    """Share of [start, stop] during which v is above threshold, in percent.

    It reads 0 or 100 for a clock that has stopped, where a per-cycle duty has no cycles.
    """
    t = _finite_trace("time", t)
    v = _finite_trace("clock", v)
    if t[0] > start or t[-1] < stop or stop <= start:
        raise MeasureError(f"record {t[0]:g} to {t[-1]:g} s does not hold {start:g} to {stop:g} s")
    grid = np.linspace(start, stop, int((stop - start) / 1e-12) + 1)
    return 100 * float(np.mean(np.interp(grid, t, v) > threshold))


def edge_jitter(times, period):
    """RMS of the rising edges' deviation from a straight line at the given nominal period, in seconds."""
    times = _finite_trace("edges", times)
    if times.size < 10:
        raise MeasureError(f"{times.size} edges, at least 10 needed")
    index = np.round((times - times[0]) / period)
    slope, intercept = np.polyfit(index, times, 1)
    return float(np.std(times - (slope * index + intercept)))


def bandwidth_error_pct(model, extracted):
    """Size of the model's bandwidth error against the extracted transistors, in percent.

    A magnitude, so that a model far below the transistors fails a maximum as
    surely as one far above them.
    """
    if extracted <= 0 or model <= 0:
        raise MeasureError(f"bandwidths must be positive (model {model:g}, extracted {extracted:g})")
    return 100 * abs(model - extracted) / extracted


# testbench entry points

def _environment(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise MeasureError(f"environment variable {name} is not set")
    return value


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_duty(folder):
    vdd = float(_environment("SIGNOFF_VDD"))
    t, (clock, supply_current, pap, pan) = read_wrdata(folder / "duty.dat", 4)
    figures = duty_figures(t, clock, vdd, 500e-9, 700e-9)
    _print({
        "duty_pct": figures["duty_min_pct"],
    })
    _print({
        "duty_pct": figures["duty_max_pct"],
        # one value a run, for the 3 sigma statistic over mismatch samples
        "duty_mean_pct": figures["duty_mean_pct"],
        "freq_mhz": figures["freq_mhz"],
        "settle_ns": figures["settle_ns"],
        "power_mw": 1e3 * vdd * -average(t, supply_current, 500e-9, 700e-9),
        "swing_mv": 1e3 * peak_to_peak(t, pap - pan, 500e-9, 700e-9),
    })
    t_sink, (light, sink, floor) = read_wrdata(folder / "sink.dat", 3)
    t_bias, (first_p, first_n) = read_wrdata(folder / "bias.dat", 2)
    # each stage's load drop, set by its self-biased tail current
    pa1_ready = settle_time(t_bias, vdd - (first_p + first_n) / 2, 500e-9, 700e-9)
    pa2_ready = settle_time(t, vdd - (pap + pan) / 2, 500e-9, 700e-9)
    _print({
        "sink_shortfall_ua": 1e6 * (average(t_sink, light, 500e-9, 700e-9) - average(t_sink, sink, 500e-9, 700e-9)),
        "floor_current_na": 1e9 * abs(average(t_sink, floor, 500e-9, 700e-9)),
        "bias_ready_ns": 1e9 * max(pa1_ready, pa2_ready),
    })


def run_tia_ac(folder):
    f, (magnitude,) = read_wrdata(folder / "tia_ac.dat", 1)
    _print(transimpedance_figures(f, magnitude))


def run_loop(folder):
    f, (real, imaginary) = read_wrdata(folder / "loop.dat", 2)
    _print(loop_figures(f, real + 1j * imaginary))


def run_noise(folder):
    f, (density,) = read_wrdata(folder / "noise.dat", 1)
    f_gain, (gain,) = read_wrdata(folder / "gain.dat", 1)
    _print({"irn_ua": 1e6 * input_referred_noise(f, density, f_gain, gain)})


def run_offset(folder):
    vdd = float(_environment("SIGNOFF_VDD"))
    _, (step, clock, difference) = read_wrdata(folder / "offset.dat", 3)
    offset = offset_figures(step, clock, vdd)
    loop_share = loop_offset(step, difference)
    _print({
        "offset_ua": 1e6 * offset,
        "loop_share_ua": 1e6 * loop_share,
        "d2s_share_ua": 1e6 * (offset - loop_share),
    })


def run_chain(folder):
    vdd = float(_environment("SIGNOFF_VDD"))
    f, (tia, chain) = read_wrdata(folder / "chain_ac.dat", 2)
    current, (transfer,) = read_wrdata(folder / "chain_dc.dat", 1)
    z = slope_at_zero(current, transfer)
    if z <= 0:
        raise MeasureError("the decision does not rise with the light")
    _print({"chain_z_kohm": z / 1e3, "chain_bw_mhz": first_fall(f, chain) / 1e6,
            "z250_kohm": _at_frequency(f, chain, 250e6) / 1e3, "tia_bw_mhz": first_fall(f, tia) / 1e6})
    skews = []
    for name in ("small", "large"):
        t, (decision, clock) = read_wrdata(folder / f"chain_{name}.dat", 2)
        figures = decision_figures(t, decision, clock, vdd, z, *CHAIN_WINDOW)
        _print(figures)
        skews.append(figures["skew_ps"])
    _print({"skew_spread_ps": abs(skews[1] - skews[0])})


# the chain's transients settle from their first level by 20 ns; the record runs to 64 ns, so a crossing
# near 60 ns still has its clk edge
CHAIN_WINDOW = (20e-9, 60e-9)
PERIOD = 4e-9

# light returns at 800 ns after 300 ns of darkness, and steps from 10.6 to 42.5 uA at 500 ns
LIGHT_BACK = 800e-9
LIGHT_STEP = 500e-9


def run_light(folder, event):
    vdd = float(_environment("SIGNOFF_VDD"))
    t, (clock,) = read_wrdata(folder / "light.dat", 1)
    _print(recovery_figures(t, clock, vdd, event))


def run_light_loss(folder):
    run_light(folder, LIGHT_BACK)


def run_light_step(folder):
    run_light(folder, LIGHT_STEP)


BENCHES = {"chain": run_chain, "duty": run_duty, "tia_ac": run_tia_ac, "loop": run_loop, "noise": run_noise, "offset": run_offset,
           "light_loss": run_light_loss, "light_step": run_light_step}


def main(argv=None):
    parser = argparse.ArgumentParser(description="print a testbench's figures as name = number")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(arguments.folder or _environment("SIGNOFF_DIR"))
        BENCHES[arguments.bench](folder)
    except MeasureError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
