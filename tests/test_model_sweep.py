import csv
import json

import numpy as np
import pytest

from shoal import model_bench, model_sweep

CORNERS = ["tt", "ss_hot"]
SPECTRUM = {"frequency_hz": list(1e4 * 10 ** (np.arange(115) / 20)), "density": [8e-12] * 115}


def write_fits(root, corners=CORNERS, noise=True):
    for corner in corners:
        folder = root / "fits" / corner / "spec" / "model" / corner
        folder.mkdir(parents=True)
        record = {"parameters": {"z0": 1.8e3}, "vdd": 1.8}
        if noise:
            record["noise"] = SPECTRUM
        (folder / "parameters.json").write_text(json.dumps(record))
    return root / "fits"


def fake_points(monkeypatch, duty=None):
    """Replace the model runs; duty(corner index, power, extinction) gives each point's duty."""
    seen = []

    def run_points(jobs, workers):
        results = []
        for folder, parameters, vdd, power, extinction, spectrum in jobs:
            assert spectrum[1][0] == 8e-12 and vdd == 1.8
            corner = folder.parent.name
            seen.append(corner)
            value = duty(corner, power, extinction) if duty else 50.0
            results.append({"power_uw": power, "extinction_db": extinction, "duty_pct": value,
                            "duty_min_pct": value - 1, "duty_max_pct": value + 1, "jitter_ps": 10.0})
        return results

    monkeypatch.setattr(model_sweep, "run_points", run_points)
    return seen


def sweep(tmp_path, fits, corners=CORNERS):
    return model_sweep.main([str(fits), *corners, "--csv", str(tmp_path / "sweep.csv"),
                             "--rst", str(tmp_path / "sweep.rst"), "--jobs", "1"])


def test_a_clean_sweep_writes_every_point_and_passes(tmp_path, monkeypatch):
    seen = fake_points(monkeypatch)
    assert sweep(tmp_path, write_fits(tmp_path)) == 0
    rows = list(csv.DictReader(open(tmp_path / "sweep.csv")))
    assert len(rows) == 18
    assert [row["corner"] for row in rows] == ["tt"] * 9 + ["ss_hot"] * 9
    assert seen == ["tt"] * 9 + ["ss_hot"] * 9
    assert "(missed)" not in (tmp_path / "sweep.rst").read_text()


@pytest.mark.parametrize("bad", [45.9, 54.1])
def test_one_missed_point_fails_after_the_tables(tmp_path, monkeypatch, capsys, bad):
    fake_points(monkeypatch, lambda corner, power, extinction:
                bad if (corner, power, extinction) == ("ss_hot", 50.0, 6.0) else 50.0)
    assert sweep(tmp_path, write_fits(tmp_path)) == 1
    assert "ss_hot, 50 uW, 6 dB" in capsys.readouterr().err
    rows = list(csv.DictReader(open(tmp_path / "sweep.csv")))
    assert len(rows) == 18
    assert (tmp_path / "sweep.rst").read_text().count("(missed)") == 1


def test_a_point_at_either_limit_is_met(tmp_path, monkeypatch):
    fake_points(monkeypatch, lambda corner, power, extinction: 46.0 if corner == "tt" else 54.0)
    assert sweep(tmp_path, write_fits(tmp_path)) == 0


def test_a_corner_without_its_fit_fails_before_any_run(tmp_path, monkeypatch, capsys):
    seen = fake_points(monkeypatch)
    fits = write_fits(tmp_path, corners=["tt"])
    assert sweep(tmp_path, fits) == 1
    assert "ss_hot" in capsys.readouterr().err
    assert seen == []
    assert not (tmp_path / "sweep.csv").exists()


def test_a_fit_without_its_noise_spectrum_fails(tmp_path, monkeypatch, capsys):
    fake_points(monkeypatch)
    assert sweep(tmp_path, write_fits(tmp_path, noise=False)) == 1
    assert "no usable fit" in capsys.readouterr().err


def test_a_garbled_fit_fails(tmp_path, monkeypatch):
    fake_points(monkeypatch)
    fits = write_fits(tmp_path)
    (fits / "tt" / "spec" / "model" / "tt" / "parameters.json").write_text("{\"parameters\": ")
    assert sweep(tmp_path, fits) == 1


def test_a_failed_model_run_fails_the_sweep(tmp_path, monkeypatch, capsys):
    def run_points(jobs, workers):
        raise model_bench.BenchError("model_tran: ngspice failed: exit 1")

    monkeypatch.setattr(model_sweep, "run_points", run_points)
    assert sweep(tmp_path, write_fits(tmp_path)) == 1
    assert "ngspice failed" in capsys.readouterr().err
    assert not (tmp_path / "sweep.csv").exists()
