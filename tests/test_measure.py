import math

import numpy as np
import pytest

from shoal import measure
from shoal.measure import MeasureError

PERIOD = 4e-9
VDD = 1.8


def clock(duties, edge=50e-12, start=0.1e-9, step=5e-12, vdd=VDD):
    """A trapezoid clock, one cycle a duty (in percent), each cycle starting with a rising edge."""
    times, values = [start - PERIOD / 4], [0.0]
    t = start
    for duty in duties:
        high = PERIOD * duty / 100
        # each edge is centred on its crossing of vdd/2
        times += [t - edge / 2, t + edge / 2, t + high - edge / 2, t + high + edge / 2]
        values += [0.0, vdd, vdd, 0.0]
        t += PERIOD
    times += [t - edge / 2, t + edge / 2, t + PERIOD / 4]
    values += [0.0, vdd, vdd]
    grid = np.arange(times[0], times[-1], step)
    return grid, np.interp(grid, times, values)


# wrdata files

def write(path, columns):
    rows = np.column_stack(columns)
    np.savetxt(path, rows)
    return path


def test_reads_pairs_of_columns(tmp_path):
    x = np.linspace(0, 1, 5)
    path = write(tmp_path / "a.dat", [x, x * 2, x, x * 3])
    read_x, (first, second) = measure.read_wrdata(path, 2)
    assert np.allclose(read_x, x)
    assert np.allclose(first, 2 * x)
    assert np.allclose(second, 3 * x)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_wrdata(tmp_path / "none.dat", 1)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text(" 0 1\n 1 2\n 2 Error: no such vector\n 3 4\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_wrdata(path, 1)


def test_wrong_column_count_fails(tmp_path):
    x = np.linspace(0, 1, 5)
    path = write(tmp_path / "a.dat", [x, x])
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(path, 2)


def test_empty_and_nan_waveforms_fail(tmp_path):
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(MeasureError, match="too short"):
        measure.read_wrdata(empty, 1)
    x = np.linspace(0, 1, 5)
    y = x.copy()
    y[2] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        measure.read_wrdata(write(tmp_path / "nan.dat", [x, y]), 1)


def test_command_fails_on_missing_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["duty", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


# duty

@pytest.mark.parametrize("duty", [40.0, 50.0, 60.0])
def test_duty_of_known_clock(duty):
    t, v = clock([duty] * 10)
    figures = measure.duty_figures(t, v, VDD, 0, 40e-9)
    assert figures["duty_min_pct"] == pytest.approx(duty, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(duty, abs=0.05)
    assert figures["freq_mhz"] == pytest.approx(250, rel=1e-3)


def test_mean_duty_of_alternating_cycles():
    # ten cycles of 48 and 52% in turn, the last ending at 40.1 ns: the extremes are 48 and 52, the mean 50
    t, v = clock([48.0, 52.0] * 5)
    figures = measure.duty_figures(t, v, VDD, 0, 40.2e-9)
    assert figures["cycles"] == 10
    assert figures["duty_min_pct"] == pytest.approx(48, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(52, abs=0.05)
    assert figures["duty_mean_pct"] == pytest.approx(50, abs=0.05)
    # a window that ends at 40 ns leaves the last 52% cycle out: (5 * 48 + 4 * 52) / 9
    figures = measure.duty_figures(t, v, VDD, 0, 40e-9)
    assert figures["duty_mean_pct"] == pytest.approx(448 / 9, abs=0.05)


def test_inverted_clock_reads_the_complement():
    # a swapped edge turns 40% into 60%
    t, v = clock([40.0] * 10)
    figures = measure.duty_figures(t, VDD - v, VDD, 0, 40e-9)
    assert figures["duty_min_pct"] == pytest.approx(60, abs=0.05)


def test_half_frequency_reads_half():
    t, v = clock([50.0] * 10)
    figures = measure.duty_figures(t / 2, v, VDD, 0, 20e-9)
    assert figures["freq_mhz"] == pytest.approx(500, rel=1e-3)
    figures = measure.duty_figures(t * 2, v, VDD, 0, 80e-9)
    assert figures["freq_mhz"] == pytest.approx(125, rel=1e-3)


@pytest.mark.parametrize("duties", [[48, 52, 47, 50], [50, 47, 52, 48]])
def test_duty_extremes_in_either_order(duties):
    t, v = clock(duties)
    figures = measure.duty_figures(t, v, VDD, 0, 20e-9)
    assert figures["duty_min_pct"] == pytest.approx(47, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(52, abs=0.05)


def test_only_whole_cycles_in_the_window_count():
    t, v = clock([30, 50, 50, 50, 70])
    figures = measure.duty_figures(t, v, VDD, 4e-9, 16.2e-9)
    assert figures["cycles"] == 3
    assert figures["duty_min_pct"] == pytest.approx(50, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(50, abs=0.05)


def test_settle_is_the_start_of_the_last_good_run():
    t, v = clock([30, 44, 50, 56, 49, 51, 50, 50])
    figures = measure.duty_figures(t, v, VDD, 16e-9, 32.2e-9)
    assert figures["settle_ns"] == pytest.approx(16.1, abs=0.01)


def test_settle_is_the_record_end_when_the_last_cycle_is_bad():
    t, v = clock([50, 50, 50, 60])
    figures = measure.duty_figures(t, v, VDD, 0, 12.2e-9)
    assert figures["settle_ns"] == pytest.approx(t[-1] * 1e9)


def test_no_clock_fails():
    t = np.linspace(0, 100e-9, 1000)
    with pytest.raises(MeasureError, match="whole cycles"):
        measure.duty_figures(t, np.full_like(t, 0.3), VDD, 0, 100e-9)


# recovery after a loss of light or a step

def test_recovery_from_the_event_to_the_first_good_cycle():
    # cycles start at 0.1 + 4k ns; the event falls inside cycle 3 and cycles 3 to 5 are bad
    t, v = clock([50, 50, 50, 70, 40, 58, 50, 51, 49, 50])
    figures = measure.recovery_figures(t, v, VDD, 13e-9)
    assert figures["recovery_ns"] == pytest.approx(24.1 - 13, abs=0.01)


def test_recovery_is_zero_when_the_duty_holds():
    t, v = clock([50, 52, 48, 50, 50, 50])
    assert measure.recovery_figures(t, v, VDD, 9e-9)["recovery_ns"] == 0


def test_recovery_of_an_inverted_clock_starts_at_a_rising_edge():
    # a swapped edge moves every cycle start by the high time
    t, v = clock([50, 50, 80, 50, 50, 50, 50])
    assert measure.recovery_figures(t, v, VDD, 5e-9)["recovery_ns"] == pytest.approx(12.1 - 5, abs=0.01)
    inverted = measure.recovery_figures(t, VDD - v, VDD, 5e-9)["recovery_ns"]
    assert inverted == pytest.approx(12.1 + 2 - 5, abs=0.01)


def test_recovery_is_the_record_end_when_the_last_cycle_is_bad():
    t, v = clock([50, 50, 50, 50, 62])
    assert measure.recovery_figures(t, v, VDD, 5e-9)["recovery_ns"] == pytest.approx(t[-1] * 1e9 - 5)


def test_gap_of_a_stopped_clock():
    t, v = clock([50] * 10)
    stopped = (t > 10.2e-9) & (t < 26.2e-9)
    v = np.where(stopped, 0.0, v)
    # edges at 8.1 (rise) and 10.1 (fall), then none until the rise at 28.1 ns
    figures = measure.recovery_figures(t, v, VDD, 11e-9)
    assert figures["gap_ns"] == pytest.approx(28.1 - 11, abs=0.01)


def test_gap_of_a_running_clock_is_half_its_period():
    t, v = clock([50] * 10)
    assert measure.recovery_figures(t, v, VDD, 9e-9)["gap_ns"] == pytest.approx(2, abs=0.01)
    assert measure.recovery_figures(t * 2, v, VDD, 18e-9)["gap_ns"] == pytest.approx(4, abs=0.01)


def test_recovery_without_a_clock_after_the_event_fails():
    t, v = clock([50] * 5)
    with pytest.raises(MeasureError, match="rising edges"):
        measure.recovery_figures(t, np.where(t > 6e-9, 0.0, v), VDD, 8e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.recovery_figures(t, v, VDD, 1e-6)


def test_average_power():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert measure.average(t, current, 0, 10e-9) == pytest.approx(-2e-3, rel=1e-3)
    assert measure.average(t, current, 6e-9, 10e-9) == pytest.approx(-3e-3, rel=1e-6)


# transimpedance

FREQUENCY = np.logspace(5, 10.3, 1200)


def bump(f, centre, height_db, width_decades=0.15):
    return 10 ** (height_db / 20 * np.exp(-((np.log10(f / centre) / width_decades) ** 2)))


def butterworth(f, corner):
    return 1 / np.sqrt(1 + (f / corner) ** 4)


def test_peaking_ignores_the_loop_bump():
    # a 1.5 dB loop bump at 10 MHz and 0.5 dB of TIA peaking at 700 MHz read 0.5 dB
    magnitude = 1500 * bump(FREQUENCY, 10e6, 1.5) * bump(FREQUENCY, 700e6, 0.5) * butterworth(FREQUENCY, 5e9)
    figures = measure.transimpedance_figures(FREQUENCY, magnitude)
    assert figures["peaking_db"] == pytest.approx(0.5, abs=0.02)
    assert figures["loop_bump_db"] == pytest.approx(1.5, abs=0.02)
    assert figures["zt_dbohm"] == pytest.approx(20 * math.log10(1500), abs=0.01)


@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5)])
def test_peaking_is_the_larger_bump_in_either_order(first, second):
    magnitude = 1500 * bump(FREQUENCY, 400e6, first) * bump(FREQUENCY, 2e9, second) * butterworth(FREQUENCY, 8e9)
    figures = measure.transimpedance_figures(FREQUENCY, magnitude)
    assert figures["peaking_db"] == pytest.approx(0.5, abs=0.02)


def test_bandwidth_of_a_known_response():
    magnitude = 1500 * butterworth(FREQUENCY, 1e9)
    figures = measure.transimpedance_figures(FREQUENCY, magnitude)
    # 3 dB below the value at 100 MHz, solved for a second-order Butterworth
    reference = 1 / math.sqrt(1 + 0.1 ** 4)
    expected = 1e9 * ((1 / (reference ** 2 * 10 ** -0.3) - 1) ** 0.25)
    assert figures["bw_mhz"] == pytest.approx(expected / 1e6, rel=5e-3)
    assert figures["peaking_db"] == pytest.approx(0, abs=1e-3)


def test_flat_response_fails_for_want_of_a_crossing():
    with pytest.raises(MeasureError, match="-3 dB"):
        measure.transimpedance_figures(FREQUENCY, np.full_like(FREQUENCY, 1500))


def test_sweep_that_misses_midband_fails():
    f = np.logspace(9, 10, 100)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.transimpedance_figures(f, butterworth(f, 3e9))


# loop

def test_loop_of_a_known_integrator_and_pole():
    f = np.logspace(3, 9, 2000)
    s = 2j * np.pi * f
    unity, pole = 3.2e6, 10e6
    # T = K / (s (1 + s/p)); K set so that |T| = 1 at the unity-gain frequency
    w = 2 * np.pi * unity
    gain_constant = w * math.sqrt(1 + (unity / pole) ** 2)
    loop_gain = gain_constant / (s * (1 + s / (2 * np.pi * pole)))
    figures = measure.loop_figures(f, loop_gain)
    assert figures["ugf_mhz"] == pytest.approx(3.2, rel=2e-3)
    expected_margin = 90 - math.degrees(math.atan(unity / pole))
    assert figures["pm_deg"] == pytest.approx(expected_margin, abs=0.2)


def test_loop_with_the_wrong_sign_reads_a_different_margin():
    f = np.logspace(3, 9, 2000)
    s = 2j * np.pi * f
    loop_gain = 2 * np.pi * 3e6 / s
    assert measure.loop_figures(f, loop_gain)["pm_deg"] == pytest.approx(90, abs=0.2)
    assert measure.loop_figures(f, -loop_gain)["pm_deg"] == pytest.approx(-90, abs=0.2)


def test_loop_below_unity_fails():
    f = np.logspace(3, 9, 100)
    with pytest.raises(MeasureError, match="below 1"):
        measure.loop_figures(f, 0.5 / (1 + 1j * f / 1e6))


# noise

def test_white_noise_over_a_flat_gain():
    f = np.logspace(4, 9, 500)
    density = np.full_like(f, 1e-6)
    gain = np.full_like(f, 1.5e4)
    expected = math.sqrt(1e-12 * (1e9 - 1e4)) / 1.5e4
    assert measure.input_referred_noise(f, density, f, gain) == pytest.approx(expected, rel=1e-6)


def test_noise_is_referred_at_midband():
    f = np.logspace(4, 9, 500)
    density = np.full_like(f, 1e-6)
    gain = np.where(f < 50e6, 3e4, 1.5e4)
    expected = math.sqrt(1e-12 * (1e9 - 1e4)) / 1.5e4
    assert measure.input_referred_noise(f, density, f, gain) == pytest.approx(expected, rel=1e-6)


# offset

def test_offset_of_a_known_switch():
    step = np.linspace(-5e-6, 5e-6, 1001)
    clock_level = np.where(step < 0.3e-6, 0.0, VDD)
    assert measure.offset_figures(step, clock_level, VDD) == pytest.approx(0.3e-6, abs=1e-8)
    assert measure.offset_figures(step, VDD - clock_level, VDD) == pytest.approx(0.3e-6, abs=1e-8)


def test_offset_with_two_switches_fails():
    step = np.linspace(-5e-6, 5e-6, 1001)
    clock_level = np.where(np.abs(step) < 1e-6, VDD, 0.0)
    with pytest.raises(MeasureError, match="2 times"):
        measure.offset_figures(step, clock_level, VDD)


def test_offset_without_a_switch_fails():
    step = np.linspace(-5e-6, 5e-6, 101)
    with pytest.raises(MeasureError, match="never"):
        measure.offset_figures(step, np.zeros_like(step), VDD)


def test_loop_share_uses_the_slope_and_its_sign():
    step = np.linspace(-5e-6, 5e-6, 1001)
    difference = 3e-3 - 1.5e4 * step
    assert measure.loop_offset(step, difference) == pytest.approx(0.2e-6, rel=1e-6)
    with pytest.raises(MeasureError, match="does not fall"):
        measure.loop_offset(step, -difference)


# model agreement

@pytest.mark.parametrize("model, extracted, error", [(700e6, 1000e6, 30), (1300e6, 1000e6, 30), (950e6, 1000e6, 5)])
def test_bandwidth_error_is_a_magnitude(model, extracted, error):
    assert measure.bandwidth_error_pct(model, extracted) == pytest.approx(error)


def test_bandwidth_error_needs_positive_bandwidths():
    with pytest.raises(MeasureError, match="positive"):
        measure.bandwidth_error_pct(700e6, 0)


# the chain to the decision

def test_first_fall_of_a_single_pole():
    f = np.logspace(7, 10, 301)
    magnitude = 15e3 / np.sqrt(1 + (f / 6e8) ** 2)
    assert measure.first_fall(f, magnitude) / 1e6 == pytest.approx(600, rel=0.01)


def test_first_fall_without_a_crossing_fails():
    f = np.logspace(7, 8, 11)
    with pytest.raises(MeasureError, match="-3 dB"):
        measure.first_fall(f, np.ones_like(f))


def test_slope_at_zero_keeps_its_sign():
    current = np.arange(-60e-6, 61e-6, 2e-6)
    assert measure.slope_at_zero(current, 15e3 * current) == pytest.approx(15e3)
    assert measure.slope_at_zero(current, -15e3 * current) == pytest.approx(-15e3)


def test_slope_at_zero_needs_a_sweep_through_zero():
    with pytest.raises(MeasureError, match="straddle"):
        measure.slope_at_zero(np.linspace(1e-6, 5e-6, 5), np.linspace(0, 1, 5))


def decision_wave(slope, rise_delay, fall_delay, step=1e-12):
    """A triangle decision of the given slope (V/s) about zero, and a clock that follows it."""
    t = np.linspace(0, 60e-9, round(60e-9 / step) + 1)
    phase = (t % PERIOD) / PERIOD
    decision = slope * PERIOD * np.where(phase < 0.5, phase - 0.25, 0.75 - phase)
    clock = np.zeros_like(t)
    for start in np.arange(0, 60e-9, PERIOD):
        up, down = start + PERIOD / 4 + rise_delay, start + 3 * PERIOD / 4 + fall_delay
        clock[(t >= up) & (t < down)] = VDD
    return t, decision, clock


def test_duty_per_ua_of_a_known_slope():
    # each edge moves by z i / slope, two edges a period: 2 z i / (slope T)
    t, decision, clock = decision_wave(0.4e9, 300e-12, 300e-12)
    figures = measure.decision_figures(t, decision, clock, VDD, 15e3, 20e-9, 60e-9)
    expected = 100 * 2 * 15e3 * 1e-6 / (0.4e9 * PERIOD)
    assert figures["duty_per_ua_pct"] == pytest.approx(expected, rel=0.02)
    half = measure.decision_figures(t, decision, clock, VDD, 7.5e3, 20e-9, 60e-9)
    assert half["duty_per_ua_pct"] == pytest.approx(expected / 2, rel=0.02)


@pytest.mark.parametrize("rise, fall", [(320e-12, 300e-12), (300e-12, 320e-12)])
def test_skew_keeps_its_sign(rise, fall):
    t, decision, clock = decision_wave(0.4e9, rise, fall)
    figures = measure.decision_figures(t, decision, clock, VDD, 15e3, 20e-9, 60e-9)
    assert figures["rise_delay_ps"] == pytest.approx(rise * 1e12, abs=1)
    assert figures["fall_delay_ps"] == pytest.approx(fall * 1e12, abs=1)
    assert figures["skew_ps"] == pytest.approx((rise - fall) * 1e12, abs=1)


def test_inverted_clock_fails():
    t, decision, clock = decision_wave(0.4e9, 300e-12, 300e-12)
    with pytest.raises(MeasureError):
        measure.decision_figures(t, decision, VDD - clock, VDD, 15e3, 20e-9, 60e-9)


def test_chain_command_fails_on_a_missing_transient(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    f = np.logspace(7, 10, 301)
    write(tmp_path / "chain_ac.dat", [f, 1.8e3 / np.sqrt(1 + (f / 1.5e9) ** 2),
                                      f, 15e3 / np.sqrt(1 + (f / 6e8) ** 2)])
    current = np.arange(-60e-6, 61e-6, 2e-6)
    write(tmp_path / "chain_dc.dat", [current, 15e3 * current])
    assert measure.main(["chain", str(tmp_path)]) == 1
    assert "chain_small.dat" in capsys.readouterr().err


def test_chain_command_prints_the_spread(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    f = np.logspace(7, 10, 301)
    write(tmp_path / "chain_ac.dat", [f, 1.8e3 / np.sqrt(1 + (f / 1.5e9) ** 2),
                                      f, 15e3 / np.sqrt(1 + (f / 6e8) ** 2)])
    current = np.arange(-60e-6, 61e-6, 2e-6)
    write(tmp_path / "chain_dc.dat", [current, 15e3 * current])
    for name, rise in (("small", 320e-12), ("large", 305e-12)):
        t, decision, clock = decision_wave(0.4e9, rise, 300e-12, step=2e-12)
        write(tmp_path / f"chain_{name}.dat", [t, decision, t, clock])
    assert measure.main(["chain", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "chain_z_kohm = 15" in printed
    spread = [line for line in printed.splitlines() if line.startswith("skew_spread_ps")]
    assert float(spread[0].split("=")[1]) == pytest.approx(15, abs=1)


def duty_run(folder, sink_shift=0.0):
    t, v = clock([50] * 200, step=20e-12)
    write(folder / "duty.dat", [t, v, t, -5e-3 + 0 * t, t, 0.9 + 0 * t, t, 0.9 + 0 * t])
    light = 10.6e-6 + 8e-6 * np.sign(np.sin(2 * np.pi * t / PERIOD))
    write(folder / "sink.dat", [t, light, t, 10.6e-6 - sink_shift + 0 * t, t, -20e-9 + 0 * t])
    level = 1.4 - 0.2 * np.exp(-t / 20e-9)
    write(folder / "bias.dat", [t, level, t, level])


@pytest.mark.parametrize("shift", [1.5e-6, -0.5e-6])
def test_sink_shortfall_and_floor_current(tmp_path, monkeypatch, capsys, shift):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    duty_run(tmp_path, shift)
    assert measure.main(["duty", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sink_shortfall_ua"]) == pytest.approx(shift * 1e6, abs=0.05)
    assert float(printed["floor_current_na"]) == pytest.approx(20, rel=0.01)


def test_duty_without_the_sink_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    duty_run(tmp_path)
    (tmp_path / "sink.dat").unlink()
    assert measure.main(["duty", str(tmp_path)]) == 1
    assert "sink.dat" in capsys.readouterr().err


def test_bias_ready_is_where_the_drop_settles(tmp_path, monkeypatch, capsys):
    # the drop falls from 0.6 to 0.4 V with 20 ns: within 5% (0.02 V) after 20 ns ln 10, 46 ns,
    # and the period's average reaches that level 2 ns after the waveform does
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    duty_run(tmp_path)
    assert measure.main(["duty", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["bias_ready_ns"]) == pytest.approx(20 * math.log(10) + 2, abs=0.3)


def test_settle_time_of_a_record_that_never_settles_fails():
    t = np.linspace(0, 700e-9, 701)
    with pytest.raises(MeasureError, match="outside"):
        measure.settle_time(t, 1 + (t > 650e-9), 500e-9, 700e-9)


def test_settle_time_ignores_a_ripple_of_one_period():
    t = np.linspace(0, 700e-9, 70001)
    level = 0.5 + 0.1 * np.sign(np.sin(2 * np.pi * t / 4e-9))
    assert measure.settle_time(t, level, 500e-9, 700e-9) == pytest.approx(4e-9, abs=0.1e-9)


# clock figures of a model transient

def test_high_fraction_of_a_known_clock():
    t = np.linspace(0, 40e-9, 40001)
    clock = np.where((t % 4e-9) < 1.8e-9, 1.8, 0.0)
    assert measure.high_fraction(t, clock, 0.9, 4e-9, 36e-9) == pytest.approx(45.0, abs=0.05)


def test_high_fraction_of_a_stopped_clock_is_zero():
    t = np.linspace(0, 40e-9, 401)
    assert measure.high_fraction(t, np.zeros_like(t), 0.9, 4e-9, 36e-9) == 0.0


def test_high_fraction_refuses_a_short_record():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.high_fraction(t, np.zeros_like(t), 0.9, 4e-9, 36e-9)


def test_edge_jitter_of_a_known_wander():
    rng = np.random.default_rng(3)
    edges = np.arange(500) * 4e-9 + 1e-9 + rng.normal(0, 2e-12, 500)
    assert measure.edge_jitter(edges, 4e-9) == pytest.approx(2e-12, rel=0.1)
