from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from shoal import plots
from shoal.measure import MeasureError
from shoal.plots import CORNERS, PHOTOCURRENTS, PlotError

CASES = Path(__file__).parent / "cases"
FIGURES = ["tia_response.png", "chain_response.png", "startup.png", "duty_power.png", "offset.png", "loop_gain.png"]
SAMPLES = 3


def write_dat(path, x, traces):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([column for trace in traces for column in (x, trace)]))


def fake_run(root):
    """A run folder with every file the figures read, holding made-up but well-formed waveforms."""
    spec = root / "spec"
    spec.mkdir(parents=True)
    rows = ["row,where,value,unit,netlist"]
    frequency = np.logspace(3, 9, 61)
    time = np.linspace(0, 700e-9, 2801)
    clock = 1.8 * (np.sin(2 * np.pi * 250e6 * time) > 0)

    for corner in CORNERS:
        for photocurrent in PHOTOCURRENTS:
            rows += [f"duty,{corner} iph={photocurrent},49.9,%,schematic",
                     f"duty,{corner} iph={photocurrent},50.1,%,schematic",
                     f'offset,"{corner} iph={photocurrent}, 3sigma of {SAMPLES} samples",-0.2,uA,schematic',
                     f'offset,"{corner} iph={photocurrent}, 3sigma of {SAMPLES} samples",0.2,uA,schematic']
            for sample in range(1, SAMPLES + 1):
                folder = spec / "offset" / f"{corner}_iph_{photocurrent}_sample_{sample}"
                folder.mkdir(parents=True)
                (folder / "post.log").write_text(f"offset_ua = {0.05 * sample - 0.1}\nloop_share_ua = 0\n")

        write_dat(spec / "tia_ac" / f"{corner}_iph_10.6u" / "tia_ac.dat", frequency,
                  [1800 / np.sqrt(1 + (frequency / 1e9) ** 2)])
        write_dat(spec / "chain" / corner / "chain_ac.dat", frequency,
                  [1800 / np.sqrt(1 + (frequency / 1e9) ** 2), 15e3 / np.sqrt(1 + (frequency / 7e8) ** 2)])
        gain = 1e3 / (1j * frequency / 3e3 + 1)
        write_dat(spec / "loop" / f"{corner}_iph_10.6u" / "loop.dat", frequency, [gain.real, gain.imag])

    for corner in plots.STARTUP_CORNERS:
        folder = spec / "duty" / f"{corner}_iph_10.6u"
        difference = 0.08 * np.sin(2 * np.pi * 250e6 * time)
        write_dat(folder / "duty.dat", time, [clock, -2e-3 + 0 * time, 0.9 + difference / 2, 0.9 - difference / 2])
        (folder / "post.log").write_text("duty_pct = 49.9\nduty_pct = 50.1\nsettle_ns = 220\n")

    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    return root


@pytest.fixture
def run(tmp_path):
    return fake_run(tmp_path / "run")


# whole runs

def test_draws_every_figure(run, tmp_path):
    outdir = tmp_path / "figures"
    assert plots.main([str(run), str(outdir), "--model-sweep", str(CASES / "model_sweep_example.csv")]) == 0
    for name in FIGURES:
        path = outdir / name
        assert Image.open(path).size == (640, 400)
        assert path.stat().st_size < 60_000


def test_missing_input_fails_and_names_it(run, tmp_path, capsys):
    missing = run / "spec" / "duty" / "ss_hot_iph_10.6u" / "post.log"
    missing.unlink()
    outdir = tmp_path / "figures"
    assert plots.main([str(run), str(outdir)]) == 1
    assert str(missing) in capsys.readouterr().err
    assert not outdir.exists()


def test_missing_run_folder_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path / "none"), str(tmp_path / "figures")]) == 1
    assert "values.csv" in capsys.readouterr().err


def test_garbled_waveform_fails_and_names_it(run, tmp_path, capsys):
    path = run / "spec" / "loop" / "ff_hot_iph_10.6u" / "loop.dat"
    path.write_text(" 1e3 5 1e3 -2\n 2e3 Error: no such vector\n")
    assert plots.main([str(run), str(tmp_path / "figures")]) == 1
    error = capsys.readouterr().err
    assert str(path) in error and "not a number" in error


def test_garbled_transimpedance_fails(run):
    path = run / "spec" / "tia_ac" / "tt_iph_10.6u" / "tia_ac.dat"
    path.write_text(" 1e5 50 1e5\n 2e5 52\n 3e5 53\n")
    with pytest.raises(MeasureError, match="columns"):
        plots.read_tia(run)


def test_short_transient_fails(run):
    path = run / "spec" / "duty" / "tt_iph_10.6u" / "duty.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(PlotError, match="before 700 ns"):
        plots.read_startup(run)


def test_missing_offset_sample_fails(run):
    missing = run / "spec" / "offset" / f"ff_cold_iph_42.5u_sample_{SAMPLES}" / "post.log"
    missing.unlink()
    with pytest.raises(PlotError, match=str(missing)):
        plots.read_offsets(run)


# readers

def test_duty_reader_known_answer():
    points = plots.read_duty(CASES / "values_duty.csv")
    assert list(points) == CORNERS
    assert points["tt"] == [(12.5, 49.9, 50.1), (50.0, 49.6, 49.7)]
    assert points["ss_hot"] == [(12.5, 50.2, 50.3), (50.0, 49.5, 49.8)]
    assert points["ff_hot"] == [(12.5, 49.7, 49.8), (50.0, 47.0, 52.0)]


def test_duty_reader_fails_on_a_missing_point(tmp_path):
    path = tmp_path / "values.csv"
    lines = (CASES / "values_duty.csv").read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("duty,ss_cold iph=42.5u")) + "\n")
    with pytest.raises(PlotError, match="no duty at ss_cold iph=42.5u"):
        plots.read_duty(path)


def test_offsets_come_from_each_sample(run):
    offsets = plots.read_offsets(run)
    assert len(offsets) == len(CORNERS) * len(PHOTOCURRENTS)
    assert np.allclose(offsets["ff_hot", "42.5u"], [-0.05, 0.0, 0.05])


def test_printed_figure_must_be_single(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("duty_pct = 49.9\nduty_pct = 50.1\nsettle_ns = 220\n")
    assert plots.printed_figure(path, "settle_ns") == 220
    with pytest.raises(PlotError, match="one finite duty_pct"):
        plots.printed_figure(path, "duty_pct")


def test_model_sweep_keeps_10_db():
    lines = plots.read_model_sweep(CASES / "model_sweep_example.csv")
    assert sorted(lines) == ["ff_hot", "ss_cold", "tt"]
    power, duty = lines["tt"]
    assert np.allclose(power, [12.5, 25, 50])
    assert np.allclose(duty, [50.1, 49.9, 49.6])
    power, duty = lines["ff_hot"]
    assert np.allclose(power, [12.5, 25, 50])
    assert np.allclose(duty, [49.9, 49.7, 49.4])


def test_model_sweep_without_10_db_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("corner,power_uw,extinction_db,duty_pct,jitter_ps\ntt,12.5,6,50.8,4.0\n")
    with pytest.raises(PlotError, match="no rows at 10 dB"):
        plots.read_model_sweep(path)


def test_limits_come_from_the_specification():
    assert plots.read_limits(plots.LIMITS, "duty") == (46, 54)
    assert plots.read_limits(plots.LIMITS, "offset") == (-0.6, 0.6)

