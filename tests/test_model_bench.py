import json
import math

import numpy as np
import pytest

from shoal import model_bench
from shoal.model_bench import BenchError

# .noise's grid, 10 kHz times 10^(k/20), to just past 5 GHz
NOISE_F = 1e4 * 10 ** (np.arange(115) / 20)
CHAIN_F = np.logspace(7, math.log10(2e10), 186)


def one_pole(f, gain, pole):
    return gain / np.hypot(1, f / pole)


def fall(pole, start=CHAIN_F[0]):
    """Where a one-pole response lies 3 dB below its value at the sweep's start."""
    return pole * math.sqrt(10 ** 0.3 * (1 + (start / pole) ** 2) - 1)


# plumbing

def test_figures_read_echo_and_meas_lines():
    text = "duty_pct = 50.1\nup_ua_at_300mv      =  5.712e+01\nnoise: 3 lines\nerror_mv = 2"
    assert model_bench.figures(text) == {"duty_pct": 50.1, "up_ua_at_300mv": 57.12, "error_mv": 2.0}


def test_deck_body_sets_parameters_and_refuses_unknown_ones(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.param iph=10.6u\n.include ../cells/x.spice\nr1 a 0 1k\n.end\n")
    body = model_bench.deck_body(deck, {"iph": "42.5u"})
    assert ".param iph=42.5u" in body
    assert f".include {(tmp_path.parent / 'cells' / 'x.spice').resolve()}" in body
    assert "title" not in body
    with pytest.raises(BenchError):
        model_bench.deck_body(deck, {"extinction": "10"})
    with pytest.raises(BenchError):
        model_bench.deck_body(deck, replace={"dc x 0 1 0.1": "dc x 0 1 1"})
    with pytest.raises(BenchError):
        model_bench.deck_body(tmp_path / "missing.sp")


def test_light_at_ten_db():
    low, high = model_bench.light(12.5, 10)
    assert (low + high) / 2 == pytest.approx(10.625e-6)
    assert high / low == pytest.approx(10)


def test_open_loop_leaves_the_fit_alone():
    parameters = {"cint": 20e-12, "gm": 3e-4}
    opened = model_bench.open_loop(parameters)
    assert opened["cint"] == 1.0 and opened["gm"] == 3e-4
    assert parameters["cint"] == 20e-12


# noise

def test_input_density_is_output_over_gain():
    density = model_bench.input_density(np.array([80e-9, 20e-9]), np.array([1e4, 2e3]))
    assert density == pytest.approx([8e-12, 10e-12])
    with pytest.raises(BenchError):
        model_bench.input_density(np.array([80e-9, 20e-9]), np.array([1e4, 0.0]))


def test_gain_is_interpolated_in_log_and_must_cover_the_sweep():
    f_gain = np.array([1e4, 1e6, 1e8])
    gain = np.array([1e2, 1e3, 1e4])
    assert model_bench.log_interpolate(np.array([1e5, 1e7]), f_gain, gain) == pytest.approx([10 ** 2.5, 10 ** 3.5])
    with pytest.raises(BenchError):
        model_bench.log_interpolate(np.array([1e5, 1e9]), f_gain, gain)


def test_noise_source_holds_every_sample_in_order():
    samples = np.arange(250) * 1e-9 - 1e-7
    text = model_bench.noise_source(samples)
    assert text.startswith("inoise vdd in pwl(")
    lines = text.splitlines()[1:]
    assert all(line.startswith("+ ") for line in lines)
    words = " ".join(line[2:] for line in lines).replace(")", " ").split()
    pairs = np.array(words, dtype=float).reshape(-1, 2)
    assert pairs[:, 0] == pytest.approx(np.arange(250) * model_bench.NOISE_STEP)
    assert pairs[:, 1] == pytest.approx(samples, rel=1e-4)


def test_input_noise_spans_the_record_and_repeats():
    spectrum = (NOISE_F, np.full(NOISE_F.size, 8e-12))
    samples = model_bench.input_noise(spectrum, 1.26e-6)
    assert samples.size == 12601
    assert np.array_equal(samples, model_bench.input_noise(spectrum, 1.26e-6))


# jitter

def clock_with_edges(edges, vdd=1.8, step=2e-12):
    t = np.arange(0, edges[-1] + 2e-9, step)
    phase = np.zeros_like(t)
    for edge in edges:
        phase += (t >= edge) & (t < edge + 2e-9)
    return t, vdd * phase


def test_jitter_of_reads_the_first_200_edges_after_450_ns():
    rng = np.random.default_rng(4)
    edges = 1.3e-9 + 4e-9 * np.arange(330)
    edges[edges > 450e-9] += rng.normal(0, 3e-12, np.count_nonzero(edges > 450e-9))
    # edges before 450 ns and after the 200th are far off, and must be left out
    edges[:50] += rng.normal(0, 50e-12, 50)
    edges[-10:] += 300e-12
    t, clock = clock_with_edges(edges)
    assert model_bench.jitter_of(t, clock, 1.8) == pytest.approx(3e-12, rel=0.15)


def test_jitter_of_refuses_a_short_record():
    t, clock = clock_with_edges(1.3e-9 + 4e-9 * np.arange(250))
    with pytest.raises(BenchError, match="rising edges"):
        model_bench.jitter_of(t, clock, 1.8)


@pytest.mark.parametrize("model, transistors", [(11.0, 10.0), (9.0, 10.0)])
def test_error_is_a_magnitude(model, transistors):
    assert model_bench.error_pct(model, transistors, "x") == pytest.approx(10.0)


def test_error_refuses_a_zero_reference():
    with pytest.raises(BenchError):
        model_bench.error_pct(1.0, 0.0, "x")


# the whole bench, with every simulation replaced

DUTIES = {12.5: 45.5, 25.0: 50.0, 50.0: 54.5}


def fake_bench(monkeypatch, noise_scale=1.1, model_chain_pole=120e6, fail=None):
    gain = one_pole(NOISE_F, 1e4, 300e6)
    output = 8e-12 * gain

    def noise_spectrum(folder, header, netlist):
        return NOISE_F, output, gain

    def blocks(folder, header, netlist):
        if fail:
            raise BenchError(fail)
        return {"extracted_bw_mhz_10.6u": 1500.0, "extracted_bw_mhz_42.5u": 1600.0,
                "chain_ac": (CHAIN_F, (np.full(CHAIN_F.size, 1.8e3), one_pole(CHAIN_F, 1.6e4, 100e6)))}

    def fit_parameters(raw):
        return ({"z0": 1.8e3, "fn": 1.5e9, "q": 0.8, "tau_pz": 0.0, "tau_p1": 1e-9, "tau_p2": 0.0, "tau_p3": 0.0,
                 "vos_ota": 1e-4, "vos_d2s": 0.0, "cint": 20e-12}, {"pa_fit_error_pct": 0.5})

    def model_transfer(folder, parameters, vdd, iph, sweep):
        if parameters["cint"] == 1.0:
            return CHAIN_F, one_pole(CHAIN_F, 1.6e4, model_chain_pole)
        return NOISE_F, noise_scale * gain

    def model_transient(folder, parameters, vdd, low, high, samples, record=None, window=None):
        power = (low + high) / 2 / model_bench.RESPONSIVITY / 1e-6
        return {"duty_pct": DUTIES[round(power, 1)], "jitter_ps": 10.0}

    monkeypatch.setattr(model_bench, "noise_spectrum", noise_spectrum)
    monkeypatch.setattr(model_bench, "BLOCK_RUNS", {"all": blocks})
    monkeypatch.setattr(model_bench, "fit_parameters", fit_parameters)
    monkeypatch.setattr(model_bench, "model_ac", lambda folder, parameters, vdd, iph: 1650.0)
    monkeypatch.setattr(model_bench, "model_transfer", model_transfer)
    monkeypatch.setattr(model_bench, "model_transient", model_transient)
    monkeypatch.setattr(model_bench, "model_jitter", lambda folder, parameters, vdd, samples: 12e-12)
    monkeypatch.setattr(model_bench, "receiver_jitter", lambda folder, header, netlist, vdd, source: 14e-12)


def printed(lines):
    return [(name, value) for values in lines for name, value in values.items()]


@pytest.mark.parametrize("noise_scale", [1.1, 0.9])
def test_bench_figures_have_known_answers(tmp_path, monkeypatch, noise_scale):
    fake_bench(monkeypatch, noise_scale=noise_scale)
    lines, record = model_bench.bench(tmp_path, "header", "netlist", 1.8, jobs=2, jitter=True)
    found = dict(printed(lines))
    assert found["noise_error_pct"] == pytest.approx(10.0, rel=1e-6)
    assert found["chain_bw_mhz"] == pytest.approx(fall(100e6) / 1e6, rel=1e-3)
    assert found["model_chain_bw_mhz"] == pytest.approx(fall(120e6) / 1e6, rel=1e-3)
    assert found["chain_bw_error_pct"] == pytest.approx(100 * (fall(120e6) / fall(100e6) - 1), rel=1e-2)
    assert found["rx_jitter_ps"] == pytest.approx(14.0)
    assert found["model_jitter_ps"] == pytest.approx(12.0)
    assert found["jitter_error_pct"] == pytest.approx(100 * 2 / 14)
    assert [value for name, value in printed(lines) if name == "bw_error_pct"] == pytest.approx([10.0, 3.125])
    assert record["noise"]["density"] == pytest.approx(list(8e-12 * np.ones(NOISE_F.size)))


def test_bench_prints_duty_once_a_power_and_no_mean(tmp_path, monkeypatch):
    fake_bench(monkeypatch)
    lines, _ = model_bench.bench(tmp_path, "header", "netlist", 1.8, jobs=1)
    duties = [value for name, value in printed(lines) if name == "duty_pct"]
    assert duties == [45.5, 50.0, 54.5]


def test_bench_runs_no_jitter_unless_asked(tmp_path, monkeypatch):
    fake_bench(monkeypatch)
    monkeypatch.setattr(model_bench, "receiver_jitter", lambda *arguments: pytest.fail("jitter run"))
    lines, _ = model_bench.bench(tmp_path, "header", "netlist", 1.8, jobs=1)
    names = [name for name, _ in printed(lines)]
    assert "rx_jitter_ps" not in names and "jitter_error_pct" not in names
    assert "noise_error_pct" in names


def run_main(tmp_path, monkeypatch, capsys, arguments=("--jitter",)):
    osdi = tmp_path / "shoal_rx.osdi"
    osdi.write_text("")
    monkeypatch.setattr(model_bench, "OSDI", osdi)
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "1.8"), ("MODEL_JOBS", "2")):
        monkeypatch.setenv(name, str(value))
    code = model_bench.main(list(arguments))
    return code, capsys.readouterr()


def test_main_writes_the_fit_after_every_check(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch)
    code, output = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert "jitter_error_pct = " in output.out
    assert json.loads((tmp_path / "parameters.json").read_text())["vdd"] == 1.8


def test_main_writes_no_fit_when_a_run_fails(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, fail="d2s_skew: no value for rise_delay_ps")
    code, output = run_main(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "rise_delay_ps" in output.err
    assert "duty_pct" not in output.out
    assert not (tmp_path / "parameters.json").exists()


def test_main_writes_no_fit_when_a_measure_fails(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, model_chain_pole=1e12)
    code, output = run_main(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "-3 dB" in output.err
    assert not (tmp_path / "parameters.json").exists()


def test_main_refuses_a_missing_model(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model_bench, "OSDI", tmp_path / "none.osdi")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    assert model_bench.main([]) == 1
    assert "make model" in capsys.readouterr().err
