"""Datasheet figures of the receiver, drawn from one `signoff run` of signoff/shoal_rx.toml."""

import argparse
import csv
import io
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from matplotlib.patches import Patch
from matplotlib.ticker import EngFormatter
from PIL import Image

from shoal.crossings import SIGNOFF_CORNERS, CrossingsError, read_values
from shoal.measure import MeasureError, average, loop_phase, read_wrdata

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "shoal_rx.limits.toml"

CORNERS = SIGNOFF_CORNERS
COLOURS = {"tt": "#222222", "ss_hot": "#d62728", "ss_cold": "#1f77b4", "ff_cold": "#2ca02c", "ff_hot": "#ff7f0e"}
PHOTOCURRENTS = ["10.6u", "42.5u"]
RESPONSIVITY = 0.85  # A/W
STARTUP_CORNERS = ["tt", "ss_hot"]
STARTUP_END = 700e-9
LIGHT_PERIOD = 4e-9
MODEL_EXTINCTION_DB = 10

STYLE = {
    "figure.figsize": (6.4, 4.0),
    "figure.dpi": 100,
    "savefig.dpi": 100,
    "font.size": 9,
    "axes.labelsize": 9,
    "axes.grid": True,
    "axes.axisbelow": True,
    "grid.color": "#dddddd",
    "grid.linewidth": 0.6,
    "axes.spines.top": False,
    "axes.spines.right": False,
    "legend.fontsize": 8,
    "legend.frameon": False,
    "lines.linewidth": 1.2,
}


class PlotError(Exception):
    pass


# readers

def read_printed(path):
    """Figures that a post.log prints as name = number, each name with its list of values."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: log is missing")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        try:
            figures.setdefault(name.strip(), []).append(float(value))
        except ValueError:
            raise PlotError(f"{path}: not a number: {line.strip()[:60]}") from None
    return figures


def printed_figure(path, name):
    values = read_printed(path).get(name, [])
    if len(values) != 1 or not np.isfinite(values[0]):
        raise PlotError(f"{path}: expected one finite {name}, found {values}")
    return values[0]


def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise PlotError(f"{path}: limits file is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None


def read_limits(path, row):
    """The (min, max) of one [[spec]] row of a signoff limits file."""
    for spec in read_toml(path).get("spec", []):
        if spec.get("name") == row:
            return spec.get("min"), spec.get("max")
    raise PlotError(f"{path}: no row named {row}")


def read_supply(path, corner):
    for entry in read_toml(path).get("corner", []):
        if entry.get("name") == corner:
            return float(entry["vdd"])
    raise PlotError(f"{path}: no corner named {corner}")


def run_folder(runs, bench, corner, photocurrent="10.6u"):
    return Path(runs) / "spec" / bench / f"{corner}_iph_{photocurrent}"


def optical_power_uw(photocurrent):
    # the photocurrents are given to 0.1 uA, so the power is rounded to 0.1 uW (10.6u is 12.5 uW)
    return round(float(photocurrent.rstrip("u")) / RESPONSIVITY, 1)


def read_values_file(path):
    try:
        return read_values(path)
    except CrossingsError as error:
        raise PlotError(str(error)) from None


def read_duty(path, corners=CORNERS):
    """Least and greatest duty of each corner at each photocurrent: {corner: [(power_uw, least, greatest)]}."""
    found = {}
    for row in read_values_file(path):
        if row["row"] != "duty":
            continue
        match = re.fullmatch(r"(\w+) iph=([0-9.]+u)", row["where"])
        if not match:
            raise PlotError(f"{path}: duty at an unexpected place: {row['where']}")
        found.setdefault(match.groups(), []).append(row["value"])

    points = {}
    for corner in corners:
        points[corner] = []
        for photocurrent in PHOTOCURRENTS:
            values = found.get((corner, photocurrent))
            if not values:
                raise PlotError(f"{path}: no duty at {corner} iph={photocurrent}")
            points[corner].append((optical_power_uw(photocurrent), min(values), max(values)))
    return points


def read_model_sweep(path, extinction_db=MODEL_EXTINCTION_DB):
    """Model duty against optical power at one extinction ratio: {corner: (power_uw, duty_pct)}."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: model sweep is missing")
    columns = ["corner", "power_uw", "extinction_db", "duty_pct", "jitter_ps"]
    lines = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
            raise PlotError(f"{path}: expected the columns {', '.join(columns)}")
        for number, row in enumerate(reader, 2):
            try:
                power, extinction, duty = (float(row[name]) for name in ("power_uw", "extinction_db", "duty_pct"))
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: unreadable row") from None
            if row["corner"] not in COLOURS:
                raise PlotError(f"{path}:{number}: unknown corner {row['corner']}")
            if np.isclose(extinction, extinction_db):
                lines.setdefault(row["corner"], []).append((power, duty))
    if not lines:
        raise PlotError(f"{path}: no rows at {extinction_db:g} dB extinction")
    return {corner: tuple(np.array(sorted(points)).T) for corner, points in lines.items()}


def read_offsets(runs):
    """Offset of every mismatch sample, {(corner, photocurrent): array in uA}, from the samples' own logs.

    values.csv holds only the 3-sigma bounds of the offset row. Its place names
    ("tt iph=10.6u, 3sigma of 30 samples") give the number of samples to read.
    """
    path = Path(runs) / "spec" / "values.csv"
    expected = {}
    for row in read_values_file(path):
        if row["row"] != "offset":
            continue
        match = re.fullmatch(r"(\w+) iph=([0-9.]+u), 3sigma of (\d+) samples", row["where"])
        if not match:
            raise PlotError(f"{path}: offset at an unexpected place: {row['where']}")
        expected[match.group(1), match.group(2)] = int(match.group(3))

    offsets = {}
    for corner in CORNERS:
        for photocurrent in PHOTOCURRENTS:
            count = expected.get((corner, photocurrent))
            if not count:
                raise PlotError(f"{path}: no offset at {corner} iph={photocurrent}")
            folder = run_folder(runs, "offset", corner, photocurrent)
            offsets[corner, photocurrent] = np.array([
                printed_figure(f"{folder}_sample_{sample}/post.log", "offset_ua")
                for sample in range(1, count + 1)])
    return offsets


def read_tia(runs):
    responses = {}
    for corner in CORNERS:
        path = run_folder(runs, "tia_ac", corner) / "tia_ac.dat"
        frequency, (magnitude,) = read_wrdata(path, 1)
        if np.any(magnitude <= 0):
            raise PlotError(f"{path}: transimpedance is zero or negative")
        responses[corner] = (frequency, 20 * np.log10(magnitude))
    return responses


def read_chain(runs):
    """|Z| from the photodiode to pap - pan, loop open, from the chain testbench at each corner."""
    responses = {}
    for corner in CORNERS:
        path = Path(runs) / "spec" / "chain" / corner / "chain_ac.dat"
        frequency, (_, chain) = read_wrdata(path, 2)
        if np.any(chain <= 0):
            raise PlotError(f"{path}: transfer to pap - pan is zero or negative")
        responses[corner] = (frequency, chain / 1e3)
    return responses


def envelope(time, value, period):
    """Least, greatest and mean of value over each period, against the period's centre."""
    starts = np.arange(time[0], time[-1] - period / 2, period)
    least, greatest, mean = [], [], []
    for start in starts:
        mean.append(average(time, value, start, start + period))
        inside = (time >= start) & (time <= start + period)
        least.append(value[inside].min())
        greatest.append(value[inside].max())
    return starts + period / 2, np.array(least), np.array(greatest), np.array(mean)


def read_startup(runs):
    records = {}
    for corner in STARTUP_CORNERS:
        folder = run_folder(runs, "duty", corner)
        time, (clock, _, positive, negative) = read_wrdata(folder / "duty.dat", 4)
        if time[-1] < STARTUP_END - 1e-12:
            raise PlotError(f"{folder / 'duty.dat'}: ends at {time[-1] * 1e9:.1f} ns, before {STARTUP_END * 1e9:g} ns")
        records[corner] = {
            "clock": envelope(time, clock, LIGHT_PERIOD),
            "difference": envelope(time, 1e3 * (positive - negative), LIGHT_PERIOD),
            "settle_ns": printed_figure(folder / "post.log", "settle_ns"),
            "vdd": read_supply(LIMITS, corner),
        }
    return records


def read_loop(runs):
    gains = {}
    for corner in CORNERS:
        frequency, (real, imaginary) = read_wrdata(run_folder(runs, "loop", corner) / "loop.dat", 2)
        gain = real + 1j * imaginary
        if np.any(gain == 0):
            raise PlotError(f"{run_folder(runs, 'loop', corner) / 'loop.dat'}: loop gain is zero in the sweep")
        gains[corner] = (frequency, 20 * np.log10(np.abs(gain)), loop_phase(gain))
    return gains


# figures

def frequency_axis(axis):
    axis.set_xscale("log")
    axis.xaxis.set_major_formatter(EngFormatter(sep=""))
    axis.set_xlabel("Frequency (Hz)")


def save(figure, path):
    # a palette of 256 colours shows no loss on line plots and is a third of the size of matplotlib's RGBA
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)


def plot_tia(responses, path):
    figure, axis = plt.subplots(layout="constrained")
    for corner, (frequency, decibel) in responses.items():
        axis.plot(frequency, decibel, color=COLOURS[corner], label=corner)
    frequency_axis(axis)
    axis.set_ylabel("Transimpedance (dBOhm)")
    axis.legend(loc="lower center", title="iph 10.6 uA")
    save(figure, path)


def plot_chain(responses, path):
    figure, axis = plt.subplots(layout="constrained")
    for corner, (frequency, kilohm) in responses.items():
        axis.plot(frequency, kilohm, color=COLOURS[corner], label=corner)
    frequency_axis(axis)
    axis.set_xlim(1e6, 1e10)
    axis.set_ylabel("Photodiode to pap - pan (kOhm)")
    axis.legend(loc="lower left", title="loop open")
    save(figure, path)


def plot_startup(records, path):
    # 175 cycles cannot be told apart at this width, so each cycle of the light is drawn as its
    # swing (the band) and its mean, which also keeps the PNG small
    figure, axes = plt.subplots(len(records) + 1, 1, sharex=True, layout="constrained",
                                gridspec_kw={"height_ratios": [1] * len(records) + [2]})
    for axis, (corner, record) in zip(axes, records.items()):
        centre, least, greatest, _ = record["clock"]
        axis.fill_between(1e9 * centre, least, greatest, step="mid", color=COLOURS[corner], alpha=0.6, linewidth=0)
        for edge in (least, greatest):
            axis.step(1e9 * centre, edge, where="mid", color=COLOURS[corner], linewidth=0.8)
        settle = record["settle_ns"]
        axis.axvline(settle, color="#555555", linestyle="--", linewidth=0.9)
        axis.text(settle + 8, 0.5, f"settled {settle:.0f} ns", transform=axis.get_xaxis_transform(),
                  va="center", fontsize=8, backgroundcolor="white")
        axis.set_ylabel(f"clk (V)\n{corner}")
        axis.set_yticks([0, record["vdd"]], ["0", f"{record['vdd']:g}"])

        centre, least, greatest, mean = record["difference"]
        axes[-1].fill_between(1e9 * centre, least, greatest, step="mid", color=COLOURS[corner], alpha=0.25,
                              linewidth=0)
        axes[-1].plot(1e9 * centre, mean, color=COLOURS[corner], label=f"{corner}, mean over a cycle")
    axes[-1].set_ylabel("pap - pan (mV)")
    axes[-1].set_xlabel("Time after the supply ramp starts (ns)")
    axes[-1].set_xlim(0, STARTUP_END * 1e9)
    axes[-1].legend(loc="lower right")
    save(figure, path)


def plot_duty(points, limits, path, model=None):
    figure, axis = plt.subplots(layout="constrained")
    shifts = np.linspace(-1.6, 1.6, len(points))
    for shift, (corner, rows) in zip(shifts, points.items()):
        power, least, greatest = (np.array(column) for column in zip(*rows))
        middle = (least + greatest) / 2
        axis.errorbar(power + shift, middle, yerr=[middle - least, greatest - middle], fmt="o", markersize=4,
                      capsize=3, color=COLOURS[corner], label=corner)
    for corner, (power, duty) in (model or {}).items():
        axis.plot(power, duty, color=COLOURS[corner], linewidth=1.0, alpha=0.7)
    for limit in limits:
        axis.axhline(limit, color="#555555", linestyle="--", linewidth=0.9)

    handles, labels = axis.get_legend_handles_labels()
    handles.append(Line2D([], [], color="#555555", linestyle="--", linewidth=0.9))
    labels.append("limits")
    if model:
        handles.append(Line2D([], [], color="#555555", linewidth=1.0))
        labels.append(f"model, {MODEL_EXTINCTION_DB} dB")
    axis.legend(handles, labels, loc="upper right", ncols=4)
    axis.set_xlim(5, 57.5)
    axis.set_xticks([12.5, 25, 37.5, 50], ["12.5", "25", "37.5", "50"])
    duties = [duty for rows in points.values() for _, *pair in rows for duty in pair]
    duties += [duty for _, line in (model or {}).values() for duty in line]
    axis.set_ylim(min(*limits, *duties) - 1, max(*limits, *duties) + 2)
    axis.set_xlabel("Optical power (uW)")
    axis.set_ylabel("Duty (%)")
    save(figure, path)


def plot_offset(offsets, limits, path):
    figure, axes = plt.subplots(len(CORNERS), 1, sharex=True, sharey=True, layout="constrained")
    width = 0.05
    reach = max(0.7, np.ceil(max(np.abs(sample).max() for sample in offsets.values()) / width) * width + width)
    bins = np.arange(-reach, reach + width / 2, width)
    for axis, corner in zip(axes, CORNERS):
        low, high = offsets[corner, PHOTOCURRENTS[0]], offsets[corner, PHOTOCURRENTS[1]]
        axis.hist(low, bins, color=COLOURS[corner], alpha=0.45)
        axis.hist(high, bins, color=COLOURS[corner], histtype="step", linewidth=1.2)
        for limit in limits:
            axis.axvline(limit, color="#555555", linestyle="--", linewidth=0.9)
        axis.text(0.01, 0.8, corner, transform=axis.transAxes, va="top", fontsize=8)
        axis.grid(axis="y", visible=False)
    axes[0].legend([Patch(color="#888888", alpha=0.45), Patch(fill=False, edgecolor="#888888", linewidth=1.2)],
                   ["iph 10.6 uA", "iph 42.5 uA"], loc="upper right", ncols=2)
    axes[len(axes) // 2].set_ylabel("Samples")
    axes[-1].set_xlabel("Residual offset (uA)")
    axes[-1].set_xlim(bins[0], bins[-1])
    save(figure, path)


def plot_loop(gains, path):
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, sharex=True, layout="constrained")
    for corner, (frequency, decibel, phase) in gains.items():
        magnitude_axis.plot(frequency, decibel, color=COLOURS[corner], label=corner)
        phase_axis.plot(frequency, phase, color=COLOURS[corner])
    magnitude_axis.axhline(0, color="#555555", linewidth=0.9)
    phase_axis.axhline(-180, color="#555555", linewidth=0.9)
    magnitude_axis.set_ylabel("Loop gain (dB)")
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_yticks(np.arange(-270, 1, 90))
    frequency_axis(phase_axis)
    magnitude_axis.legend(loc="lower left", ncols=5, title="iph 10.6 uA")
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet figures from a signoff run of the receiver")
    parser.add_argument("runs", help="signoff run folder (build/signoff/shoal_rx)")
    parser.add_argument("outdir", help="folder for the PNGs (doc/figures)")
    parser.add_argument("--model-sweep", metavar="FILE",
                        help="model duty sweep, CSV of corner,power_uw,extinction_db,duty_pct,jitter_ps")
    arguments = parser.parse_args(argv)
    runs = Path(arguments.runs)

    # read everything before drawing, so that a bad input leaves no half-made set
    try:
        duty = read_duty(runs / "spec" / "values.csv")
        model = read_model_sweep(arguments.model_sweep) if arguments.model_sweep else None
        offsets = read_offsets(runs)
        duty_limits = read_limits(LIMITS, "duty")
        offset_limits = read_limits(LIMITS, "offset")
        tia = read_tia(runs)
        chain = read_chain(runs)
        startup = read_startup(runs)
        loop = read_loop(runs)
    except (PlotError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    outdir = Path(arguments.outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    with plt.rc_context(STYLE):
        plot_tia(tia, outdir / "tia_response.png")
        plot_chain(chain, outdir / "chain_response.png")
        plot_startup(startup, outdir / "startup.png")
        plot_duty(duty, duty_limits, outdir / "duty_power.png", model)
        plot_offset(offsets, offset_limits, outdir / "offset.png")
        plot_loop(loop, outdir / "loop_gain.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
