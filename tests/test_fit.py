import math
from pathlib import Path

import numpy as np
import pytest

from shoal import fit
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


def pole_zero(f, gain, zeros, poles):
    response = gain * np.ones_like(f)
    for corner in zeros:
        response *= np.hypot(1, f / corner)
    for corner in poles:
        response /= np.hypot(1, f / corner)
    return response


def corners(tz, poles):
    """Zero and pole frequencies of a fitted shape, with the absent ones left out."""
    zero = 1 / (2 * math.pi * tz) if tz else None
    return zero, sorted(1 / (2 * math.pi * tau) for tau in poles if tau)


CASES = Path(__file__).parent / "cases"
BAND = np.logspace(7, math.log10(2e9), 101)


def test_post_amplifier_recovers_a_pole_zero_pair():
    gain, tz, poles, worst = fit.post_amplifier(BAND, pole_zero(BAND, 9, [300e6], [60e6]), 10e6, 2e9)
    zero, found = corners(tz, poles)
    assert gain == pytest.approx(9, rel=1e-6)
    assert zero == pytest.approx(300e6, rel=1e-4)
    assert found == pytest.approx([60e6], rel=1e-4)
    assert worst < 0.01


def test_post_amplifier_recovers_two_poles():
    gain, tz, poles, worst = fit.post_amplifier(BAND, pole_zero(BAND, 9, [], [200e6, 1.5e9]), 10e6, 2e9)
    zero, found = corners(tz, poles)
    assert zero is None
    assert found == pytest.approx([200e6, 1.5e9], rel=1e-4)
    assert poles[0] > poles[1] > 0 and poles[2] == 0


def test_post_amplifier_recovers_a_pair_and_two_poles_and_a_doubled_pole():
    # the landed chain's shape: dcr's rc average loads pa2 above about 40 MHz
    _, tz, poles, _ = fit.post_amplifier(BAND, pole_zero(BAND, 9, [60e6], [40e6, 230e6, 2e9]), 10e6, 2e9)
    zero, found = corners(tz, poles)
    assert zero == pytest.approx(60e6, rel=1e-4)
    assert found == pytest.approx([40e6, 230e6, 2e9], rel=1e-4)
    _, _, poles, _ = fit.post_amplifier(BAND, pole_zero(BAND, 9, [], [2 * 230e6]), 10e6, 2e9)
    assert corners(0, poles)[1] == pytest.approx([460e6], rel=1e-4)


def test_post_amplifier_response_of_a_fit_matches_the_data():
    data = pole_zero(BAND, 9, [60e6], [40e6, 230e6, 2e9])
    gain, tz, poles, _ = fit.post_amplifier(BAND, data, 10e6, 2e9)
    s = 2j * math.pi * BAND
    response = gain * np.abs((1 + s * tz) / np.prod([1 + s * tau for tau in poles], axis=0))
    assert np.allclose(response, data, rtol=1e-6)


def test_post_amplifier_holds_a_given_dc_gain():
    data = pole_zero(BAND, 9, [60e6], [40e6, 230e6, 2e9])
    gain, tz, poles, worst = fit.post_amplifier(BAND, data, 10e6, 2e9, dc_gain=9)
    zero, found = corners(tz, poles)
    assert gain == pytest.approx(9, rel=1e-12)
    assert zero == pytest.approx(60e6, rel=1e-3)
    assert found == pytest.approx([40e6, 230e6, 2e9], rel=1e-3)
    assert worst < 0.01


def test_post_amplifier_with_a_held_gain_keeps_the_band_at_that_gain():
    # with a free gain this response took a pole-zero pair at 2.4 and 3.9 MHz, which scaled the band by 0.61
    # against the DC gain that the model applies
    data = np.loadtxt(CASES / "chain_ac_ff_hot.csv", delimiter=",", skiprows=3)
    f, ratio = data[:, 0], data[:, 2] / data[:, 1]
    gain, tz, poles, worst = fit.post_amplifier(f, ratio, 10e6, 2e9, dc_gain=7.2607)
    s = 2j * math.pi * f
    response = gain * np.abs((1 + s * tz) / np.prod([1 + s * tau for tau in poles], axis=0))
    band = (f >= 10e6) & (f <= 2e9)
    assert np.max(np.abs(response[band] / ratio[band] - 1)) < 0.05
    assert all(1 / (2 * math.pi * tau) > 10e6 for tau in [tz, *poles] if tau > 0)


def test_post_amplifier_refuses_a_gain_that_is_not_positive():
    with pytest.raises(FitError, match="not positive"):
        fit.post_amplifier(BAND, pole_zero(BAND, 9, [], [200e6]), 10e6, 2e9, dc_gain=0)


def test_post_amplifier_refuses_a_flat_or_garbled_gain():
    with pytest.raises(FitError, match="does not fall"):
        fit.post_amplifier(BAND, pole_zero(BAND, 9, [], [50e9]), 10e6, 2e9)
    with pytest.raises(FitError):
        fit.post_amplifier(BAND, -np.ones(101), 10e6, 2e9)
    with pytest.raises(FitError):
        fit.post_amplifier(BAND, np.full(101, np.nan), 10e6, 2e9)
    with pytest.raises(FitError, match="points"):
        fit.post_amplifier(BAND, pole_zero(BAND, 9, [], [100e6]), 1.5e9, 2e9)


def test_post_amplifier_refuses_a_corner_below_the_sweep():
    # a pole far below the sweep's start shows only as a slope of 20 dB a decade from its first point
    data = pole_zero(BAND, 9, [], [0.1e6, 500e6])
    with pytest.raises(FitError, match="below the sweep"):
        fit.post_amplifier(BAND, data, 10e6, 2e9)


# searches at their bound

def test_golden_section_finds_an_inside_minimum():
    assert fit.golden_section(lambda x: (x - 0.3) ** 2, 0, 1, "x") == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("minimum", [-0.5, 1.5])
def test_golden_section_raises_at_either_bound(minimum):
    with pytest.raises(FitError, match="search bound"):
        fit.golden_section(lambda x: (x - minimum) ** 2, 0, 1, "x")


def test_tanh_limit_of_a_straight_transfer_lands_on_its_bound():
    x = np.linspace(-60e-6, 60e-6, 121)
    with pytest.raises(FitError, match="search bound"):
        fit.tanh_limit(x, 20e3 * x, 20e3)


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

def ramp(samples, step, fine=8):
    """The PWL source's waveform: samples joined by straight lines, `fine` points a step."""
    times = np.arange(samples.size) * step
    grid = np.arange((samples.size - 1) * fine) * step / fine
    return grid, np.interp(grid, times, samples)


def density_between(waveform, dt, low, high):
    """Mean one-sided density squared of a waveform between two frequencies, from its periodogram."""
    spectrum = 2 * np.abs(np.fft.rfft(waveform)) ** 2 * dt / waveform.size
    f = np.fft.rfftfreq(waveform.size, dt)
    inside = (f >= low) & (f < high)
    return float(np.mean(spectrum[inside])), f


SPECTRUM_F = np.logspace(4, math.log10(5.1e9), 200)


def one_pole(f, d0=8e-12, pole=300e6):
    return d0 / np.hypot(1, f / pole)


def test_shaped_noise_follows_a_known_filter():
    step = 100e-12
    samples = fit.shaped_noise(SPECTRUM_F, one_pole(SPECTRUM_F), step, 2 ** 18, seed=1)
    grid, waveform = ramp(samples, step)
    dt = grid[1] - grid[0]
    for low, high in ((50e6, 150e6), (300e6, 600e6), (1e9, 2e9), (3e9, 4.5e9)):
        middle = np.linspace(low, high, 1001)
        expected = float(np.mean(one_pole(middle) ** 2))
        found, _ = density_between(waveform, dt, low, high)
        assert found == pytest.approx(expected, rel=0.06)


def test_shaped_noise_has_the_known_rms():
    # a one-pole density d0 / sqrt(1 + (f/fp)^2) holds d0^2 fp atan(f/fp) up to f
    step = 100e-12
    samples = fit.shaped_noise(SPECTRUM_F, one_pole(SPECTRUM_F), step, 2 ** 18, seed=2)
    grid, waveform = ramp(samples, step)
    dt = grid[1] - grid[0]
    spectrum = 2 * np.abs(np.fft.rfft(waveform)) ** 2 * dt / waveform.size
    f = np.fft.rfftfreq(waveform.size, dt)
    below = f <= 1e9
    rms = math.sqrt(np.sum(spectrum[below]) * (f[1] - f[0]))
    expected = 8e-12 * math.sqrt(300e6 * math.atan(1e9 / 300e6))
    assert rms == pytest.approx(expected, rel=0.02)
    doubled = fit.shaped_noise(SPECTRUM_F, 2 * one_pole(SPECTRUM_F), step, 2 ** 18, seed=2)
    assert np.allclose(doubled, 2 * samples)


def test_shaped_noise_of_a_flat_density_keeps_its_low_band_density():
    step, density = 100e-12, 5e-12
    samples = fit.shaped_noise(SPECTRUM_F, np.full(SPECTRUM_F.size, density), step, 2 ** 16, seed=1)
    assert abs(np.mean(samples)) < 1e-6 * np.std(samples)
    # held flat, the samples' own density sits near d below a tenth of Nyquist
    found, _ = density_between(samples, step, 10e6, 500e6)
    assert found == pytest.approx(density ** 2, rel=0.05)
    assert np.array_equal(samples, fit.shaped_noise(SPECTRUM_F, np.full(SPECTRUM_F.size, density), step, 2 ** 16,
                                                    seed=1))
    assert not np.array_equal(samples, fit.shaped_noise(SPECTRUM_F, np.full(SPECTRUM_F.size, density), step,
                                                        2 ** 16, seed=2))


def test_shaped_noise_refuses_a_short_or_garbled_spectrum():
    f = np.logspace(4, 9, 50)
    with pytest.raises(FitError, match="Nyquist"):
        fit.shaped_noise(f, np.ones(50) * 1e-12, 100e-12, 1000, seed=1)
    with pytest.raises(FitError):
        fit.shaped_noise(SPECTRUM_F, -np.ones(200) * 1e-12, 100e-12, 1000, seed=1)
    with pytest.raises(FitError):
        fit.shaped_noise(SPECTRUM_F, np.full(200, np.nan), 100e-12, 1000, seed=1)
    with pytest.raises(FitError):
        fit.shaped_noise(SPECTRUM_F[::-1], np.ones(200) * 1e-12, 100e-12, 1000, seed=1)
