import math

import numpy as np
import pytest

from shoal import fit, model_bench
from shoal.fit import FitError


def second_order_magnitude(f, z0, fn, q):
    x = f / fn
    return z0 / np.hypot(1 - x * x, x / q)


# second-order tia

def test_second_order_recovers_a_known_response():
    f = np.logspace(7, 10, 151)
    z0, fn, q = fit.second_order(f, second_order_magnitude(f, 15e3, 1.6e9, 0.707), top=3e9)
    assert z0 == pytest.approx(15e3, rel=1e-6)
    assert fn == pytest.approx(1.6e9, rel=1e-6)
    assert q == pytest.approx(0.707, rel=1e-6)


def test_second_order_catches_a_factor_of_two():
    f = np.logspace(7, 10, 151)
    _, fn, _ = fit.second_order(f, second_order_magnitude(f, 15e3, 2 * 1.6e9, 0.707), top=6e9)
    assert fn == pytest.approx(3.2e9, rel=1e-6)
    assert abs(fn - 1.6e9) / 1.6e9 > 0.9


def test_second_order_bandwidth_of_a_butterworth_is_fn():
    assert fit.second_order_bandwidth(1e9, 1 / math.sqrt(2)) == pytest.approx(1e9, rel=1e-9)


def test_second_order_bandwidth_of_a_single_real_pole_pair():
    # q = 0.5 is two poles at fn, each 3 dB down at fn sqrt(sqrt(2) - 1)
    assert fit.second_order_bandwidth(1e9, 0.5) == pytest.approx(1e9 * math.sqrt(math.sqrt(2) - 1), rel=1e-9)


def test_second_order_refuses_garbled_input():
    f = np.logspace(7, 10, 20)
    with pytest.raises(FitError):
        fit.second_order(f, np.full(20, np.nan))
    with pytest.raises(FitError):
        fit.second_order(f, -np.ones(20))
    with pytest.raises(FitError):
        fit.second_order(f[:3], np.ones(3))
    with pytest.raises(FitError):
        fit.second_order(f, np.ones(19))


def test_post_amplifier_pole_recovers_a_known_pole():
    f = np.logspace(7, 9, 101)
    assert fit.single_pole(f, 9 / np.hypot(1, f / 120e6)) == pytest.approx(120e6, rel=1e-4)


def test_post_amplifier_pole_catches_a_factor_of_two():
    f = np.logspace(7, 9, 101)
    assert fit.single_pole(f, 9 / np.hypot(1, f / 240e6)) == pytest.approx(240e6, rel=1e-4)


def test_post_amplifier_pole_refuses_garbled_input():
    f = np.logspace(7, 9, 101)
    with pytest.raises(FitError):
        fit.single_pole(f, -np.ones(101))
    with pytest.raises(FitError):
        fit.single_pole(f, np.ones(100))
    with pytest.raises(FitError):
        fit.single_pole(f, np.ones(101), low=2e9)


# post-amplifier limit

def test_tanh_limit_recovers_a_known_limit():
    x = np.linspace(-60e-6, 60e-6, 121)
    slope, limit = 20e3, 0.5
    assert fit.tanh_limit(x, 0.1 + limit * np.tanh(slope * x / limit), slope) == pytest.approx(limit, rel=1e-4)


def test_tanh_limit_catches_a_factor_of_two():
    x = np.linspace(-60e-6, 60e-6, 121)
    assert fit.tanh_limit(x, 1.0 * np.tanh(20e3 * x / 1.0), 20e3) == pytest.approx(1.0, rel=1e-4)


def test_tanh_limit_refuses_a_flat_or_short_transfer():
    x = np.linspace(-1, 1, 11)
    with pytest.raises(FitError):
        fit.tanh_limit(x, np.zeros(11), 1.0)
    with pytest.raises(FitError):
        fit.tanh_limit(x[:3], x[:3], 1.0)


# sink and decision

def test_sink_law_passes_through_both_points():
    k, vt = fit.sink_law(0.64, 10.6e-6, 0.95, 42.5e-6)

    def current(v):
        return k * (0.05 * math.log1p(math.exp((v - vt) / 0.05))) ** 2

    assert current(0.64) == pytest.approx(10.6e-6, rel=1e-6)
    assert current(0.95) == pytest.approx(42.5e-6, rel=1e-6)


def test_sink_law_refuses_a_falling_sink():
    with pytest.raises(FitError):
        fit.sink_law(0.95, 10.6e-6, 0.64, 42.5e-6)


def test_comparator_lags_give_the_delays():
    tau_a, tau_r, tau_f = fit.comparator_lags(760e-12, 740e-12)
    assert (tau_a + tau_r) * math.log(2) == pytest.approx(760e-12)
    assert (tau_a + tau_f) * math.log(2) == pytest.approx(740e-12)


def test_comparator_lags_refuse_a_negative_delay():
    with pytest.raises(FitError):
        fit.comparator_lags(-1e-12, 700e-12)


# noise, duty and jitter

def test_noise_samples_have_the_density():
    step, density = 20e-12, 5e-12
    samples = fit.noise_samples(density, step, 200000, seed=1)
    assert np.std(samples) == pytest.approx(density / math.sqrt(2 * step), rel=0.01)
    assert np.array_equal(samples[:10], fit.noise_samples(density, step, 10, seed=1))


def test_high_fraction_of_a_known_clock():
    t = np.linspace(0, 40e-9, 40001)
    clock = np.where((t % 4e-9) < 1.8e-9, 1.8, 0.0)
    assert fit.high_fraction(t, clock, 0.9, 4e-9, 36e-9) == pytest.approx(45.0, abs=0.05)


def test_high_fraction_of_a_stopped_clock_is_zero():
    t = np.linspace(0, 40e-9, 401)
    assert fit.high_fraction(t, np.zeros_like(t), 0.9, 4e-9, 36e-9) == 0.0


def test_high_fraction_refuses_a_short_record():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(FitError):
        fit.high_fraction(t, np.zeros_like(t), 0.9, 4e-9, 36e-9)


def test_edge_jitter_of_a_known_wander():
    rng = np.random.default_rng(3)
    edges = np.arange(500) * 4e-9 + 1e-9 + rng.normal(0, 2e-12, 500)
    assert fit.edge_jitter(edges, 4e-9) == pytest.approx(2e-12, rel=0.1)


# model bench plumbing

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
    with pytest.raises(model_bench.BenchError):
        model_bench.deck_body(deck, {"extinction": "10"})
    with pytest.raises(model_bench.BenchError):
        model_bench.deck_body(deck, replace={"dc x 0 1 0.1": "dc x 0 1 1"})
    with pytest.raises(model_bench.BenchError):
        model_bench.deck_body(tmp_path / "missing.sp")


def test_light_at_ten_db():
    low, high = model_bench.light(12.5, 10)
    assert (low + high) / 2 == pytest.approx(10.625e-6)
    assert high / low == pytest.approx(10)
