import math
import re
from pathlib import Path

import numpy as np
import pytest

from tauringtrim import measure
from tauringtrim.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "measure"


# synthetic waveforms

def sample_times(stop, step=5e-12, seed=1):
    # uneven steps, as a transient run writes them
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(1.2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def ring(time, freq, amplitude=0.4, common=0.8, drift=0.2, tau=5e-9, envelope=None):
    # frequency and amplitude both settle with time constant tau
    phase = 2 * np.pi * (freq * time + drift * freq * tau * (1 - np.exp(-time / tau)))
    if envelope is None:
        envelope = amplitude * (1 + 0.5 * np.exp(-time / tau))
    half = envelope * np.tanh(2 * np.sin(phase)) / np.tanh(2) / 2
    return common + half, common - half


def pulses(time, period, high_time, rise, fall, low=0.0, high=1.2, delay=0.1e-9):
    position = np.mod(time - delay, period)
    level = np.interp(position, [0, rise, rise + high_time, rise + high_time + fall, period],
                      [0, 1, 1, 0, 0])
    return low + (high - low) * level


# waveform files

def test_real_wrdata_sample():
    data = measure.load_wrdata(CASES / "rc_pulse.txt")
    assert list(data) == ["time", "v(p)", "v(n)"]
    time = measure.column(data, "time")
    plus = measure.column(data, "v(p)")
    minus = measure.column(data, "v(n)")
    assert len(time) == 658
    assert time[-1] == pytest.approx(10e-9)
    assert measure.frequency(time, plus, minus, 1e-9) == pytest.approx(1.25e9, rel=1e-3)
    assert measure.duty_cycle(time, plus, 0.6, 1e-9) == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("empty.txt", "empty"),
    ("header_only.txt", "header only"),
    ("not_numeric.txt", "line 4, column v(p)"),
    ("not_a_number.txt", "line 3, column v(p)"),
    ("wrong_columns.txt", "line 4 has 2 columns"),
    ("time_repeats.txt", "does not increase"),
    ("no_names.txt", "wr_vecnames"),
    ("no_singlescale.txt", "wr_singlescale"),
])
def test_bad_wrdata_raises(name, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        measure.load_wrdata(CASES / name)


def test_missing_column_is_named():
    data = measure.load_wrdata(CASES / "rc_pulse.txt")
    with pytest.raises(MeasureError, match=r"v\(xdut.p4\)"):
        measure.column(data, "v(xdut.p4)")
    with pytest.raises(MeasureError):
        measure.column(data, "p")


# crossings

def test_crossings_of_a_sine():
    time = sample_times(10e-9)
    value = np.sin(2 * np.pi * 1e9 * time)
    rising = measure.crossings(time, value, 0.5, "rising")
    falling = measure.crossings(time, value, 0.5, "falling")
    assert rising[:3] == pytest.approx(np.array([1, 13, 25]) / 12 * 1e-9, abs=1e-13)
    assert falling[:3] == pytest.approx(np.array([5, 17, 29]) / 12 * 1e-9, abs=1e-13)
    both = measure.crossings(time, value, 0.5, "both")
    assert both == pytest.approx(np.sort(np.concatenate([rising, falling])))


def test_crossings_hysteresis_ignores_noise():
    time = sample_times(10e-9)
    value = np.sin(2 * np.pi * 1e9 * time)
    noisy = value + 0.02 * np.random.default_rng(2).standard_normal(time.size)
    assert len(measure.crossings(time, noisy, 0.0, "rising")) > 10
    clean = measure.crossings(time, noisy, 0.0, "rising", hysteresis=0.2)
    assert clean == pytest.approx(np.arange(1, 10) * 1e-9, abs=20e-12)


def test_crossings_rejects_unknown_edge():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


# frequency

@pytest.mark.parametrize("freq", [1.25e9, 1.0e9, 1.6e9])
def test_frequency_of_settling_ring(freq):
    time = sample_times(100e-9)
    plus, minus = ring(time, freq)
    assert measure.frequency(time, plus, minus, 50e-9) == pytest.approx(freq, rel=1e-3)
    assert measure.frequency(time, minus, plus, 50e-9) == pytest.approx(freq, rel=1e-3)


def test_frequency_settle_matters():
    time = sample_times(100e-9)
    plus, minus = ring(time, 1.25e9, drift=0.3)
    early = measure.frequency(time, plus, minus, 0.0)
    assert early > 1.26e9
    assert measure.frequency(time, plus, minus, 60e-9) == pytest.approx(1.25e9, rel=1e-3)


def test_single_ended_frequency_of_clock():
    time = sample_times(60e-9)
    clock = pulses(time, 0.8e-9, 0.35e-9, 50e-12, 50e-12)
    assert measure.single_ended_frequency(time, clock, 0.6, 10e-9) == pytest.approx(1.25e9, rel=1e-3)


def test_flat_waveform_raises():
    time = sample_times(100e-9)
    level = np.full(time.size, 0.8)
    with pytest.raises(MeasureError, match="not oscillating"):
        measure.frequency(time, level, level, 20e-9)
    noise = 1e-6 * np.random.default_rng(3).standard_normal(time.size)
    with pytest.raises(MeasureError):
        measure.frequency(time, level + noise, level, 20e-9)
    with pytest.raises(MeasureError):
        measure.single_ended_frequency(time, level, 0.6, 20e-9)


def test_half_stopped_waveform_raises():
    time = sample_times(100e-9)
    envelope = 0.4 * np.where(time < 60e-9, 1.0, np.exp(-(time - 60e-9) / 1e-9))
    plus, minus = ring(time, 1.25e9, envelope=envelope)
    with pytest.raises(MeasureError, match="stops"):
        measure.frequency(time, plus, minus, 20e-9)
    noise = 1e-4 * np.random.default_rng(4).standard_normal(time.size)
    with pytest.raises(MeasureError):
        measure.frequency(time, plus + noise, minus, 20e-9)
    clock = np.where(time < 60e-9, pulses(time, 0.8e-9, 0.35e-9, 50e-12, 50e-12), 1.2)
    with pytest.raises(MeasureError, match="stops"):
        measure.single_ended_frequency(time, clock, 0.6, 20e-9)


def test_stall_in_the_middle_raises():
    time = sample_times(100e-9)
    envelope = 0.4 * np.where((time > 50e-9) & (time < 55e-9), 0.0, 1.0)
    plus, minus = ring(time, 1.25e9, envelope=envelope)
    with pytest.raises(MeasureError, match="stalls"):
        measure.frequency(time, plus, minus, 20e-9)


def test_too_few_periods_raises():
    time = sample_times(10e-9)
    plus, minus = ring(time, 1.25e9, drift=0.0)
    with pytest.raises(MeasureError, match="fewer than 8"):
        measure.frequency(time, plus, minus, 5e-9)
    assert measure.frequency(time, plus, minus, 5e-9, min_periods=3) == pytest.approx(1.25e9, rel=1e-3)


def test_small_swing_raises():
    time = sample_times(60e-9)
    plus, minus = ring(time, 1.25e9, amplitude=0.08)
    with pytest.raises(MeasureError, match="amplitude"):
        measure.frequency(time, plus, minus, 30e-9)
    assert measure.frequency(time, plus, minus, 30e-9, min_swing=0.05) == pytest.approx(1.25e9, rel=1e-3)


def test_small_swing_with_spike_raises():
    time = sample_times(60e-9)
    plus, minus = ring(time, 1.25e9, amplitude=0.08)
    plus[np.searchsorted(time, 40e-9)] += 0.5
    with pytest.raises(MeasureError, match="amplitude"):
        measure.frequency(time, plus, minus, 30e-9)


def test_frequency_through_noise():
    time = sample_times(100e-9)
    plus, minus = ring(time, 1.25e9)
    noise = 0.01 * np.random.default_rng(7).standard_normal(time.size)
    assert measure.frequency(time, plus + noise, minus, 50e-9) == pytest.approx(1.25e9, rel=1e-3)


def test_settle_past_record_raises():
    time = sample_times(20e-9)
    plus, minus = ring(time, 1.25e9)
    with pytest.raises(MeasureError, match="after settling"):
        measure.frequency(time, plus, minus, 30e-9)


# duty cycle, swing and edges

@pytest.mark.parametrize("high_time, duty", [(0.24e-9, 0.30), (0.56e-9, 0.70)])
def test_duty_cycle_of_pulse_train(high_time, duty):
    time = sample_times(40e-9)
    rise = fall = 40e-12
    clock = pulses(time, 0.8e-9, high_time - rise / 2 - fall / 2, rise, fall)
    assert measure.duty_cycle(time, clock, 0.6, 5e-9) == pytest.approx(duty, abs=0.002)


def test_swing_ignores_a_spike():
    time = sample_times(40e-9)
    value = 0.6 + 0.4 * np.sin(2 * np.pi * 1.25e9 * time)
    value[np.searchsorted(time, 20e-9)] = 1.5
    low, high = measure.swing(time, value, 5e-9)
    assert low == pytest.approx(0.2, abs=2e-3)
    assert high == pytest.approx(1.0, abs=2e-3)


def test_swing_of_flat_waveform_raises():
    time = sample_times(10e-9)
    with pytest.raises(MeasureError):
        measure.swing(time, np.full(time.size, 0.3), 1e-9)


def test_edge_time_of_asymmetric_trapezoid():
    time = sample_times(40e-9, step=2e-12)
    clock = pulses(time, 0.8e-9, 0.3e-9, 100e-12, 40e-12)
    rise, fall = measure.edge_time(time, clock, 0.0, 1.2, 5e-9)
    assert rise == pytest.approx(60e-12, rel=0.02)
    assert fall == pytest.approx(24e-12, rel=0.02)


def test_edge_time_needs_levels_in_order():
    time = sample_times(10e-9)
    clock = pulses(time, 0.8e-9, 0.3e-9, 100e-12, 40e-12)
    with pytest.raises(MeasureError):
        measure.edge_time(time, clock, 1.2, 0.0, 1e-9)


# startup

def startup(time, start, tau, amplitude=0.5, seed=5):
    running = np.clip(time - start, 0, None)
    envelope = amplitude * (1 - np.exp(-running / tau))
    plus, minus = ring(time, 1.25e9, drift=0.0, envelope=envelope)
    noise = 1e-7 * np.random.default_rng(seed).standard_normal(time.size)
    return plus + noise, minus


@pytest.mark.parametrize("fraction", [0.9, 0.5])
def test_full_swing_time(fraction):
    time = sample_times(60e-9)
    plus, minus = startup(time, 5e-9, 4e-9)
    expected = -4e-9 * math.log(1 - fraction)
    found = measure.full_swing_time(time, plus, minus, 5e-9, fraction=fraction)
    assert found == pytest.approx(expected, abs=0.2e-9)


def test_full_swing_time_never_oscillates_raises():
    time = sample_times(60e-9)
    level = 0.8 + 1e-7 * np.random.default_rng(6).standard_normal(time.size)
    with pytest.raises(measure.NotRunning, match="settled amplitude"):
        measure.full_swing_time(time, level, np.full(time.size, 0.8), 5e-9)
    with pytest.raises(measure.NotRunning, match="not oscillating"):
        measure.full_swing_time(time, np.full(time.size, 0.8), np.full(time.size, 0.8), 5e-9)


def test_full_swing_time_ring_that_dies_raises():
    time = sample_times(60e-9)
    plus, minus = startup(time, 5e-9, 2e-9)
    alive = time < 40e-9
    with pytest.raises(measure.NotRunning, match="stops"):
        measure.full_swing_time(time, np.where(alive, plus, 0.8), np.where(alive, minus, 0.8), 5e-9)


def test_full_swing_time_ring_that_fades_raises():
    time = sample_times(60e-9)
    plus, minus = startup(time, 5e-9, 2e-9)
    fade = np.exp(-np.clip(time - 57e-9, 0, None) / 1e-9)
    with pytest.raises(measure.NotRunning, match="last peak"):
        measure.full_swing_time(time, 0.8 + (plus - 0.8) * fade, 0.8 + (minus - 0.8) * fade, 5e-9)


def test_full_swing_time_small_swing_raises():
    time = sample_times(60e-9)
    plus, minus = startup(time, 5e-9, 2e-9, amplitude=0.05)
    with pytest.raises(measure.NotRunning, match="settled amplitude"):
        measure.full_swing_time(time, plus, minus, 5e-9)


def garbled(time, plus, minus):
    cut = plus.copy()
    cut[100] = math.nan
    yield time, cut, minus
    yield time, plus[:-1], minus
    yield time[time < 4e-9], plus[time < 4e-9], minus[time < 4e-9]
    yield np.concatenate([time[:50], time[49:]]), np.concatenate([plus[:50], plus[49:]]), \
        np.concatenate([minus[:50], minus[49:]])


def test_full_swing_time_unreadable_record_is_no_ring_outcome():
    # a garbled record must fail the bench, so it never raises what a ring that does not start raises
    time = sample_times(60e-9)
    plus, minus = startup(time, 5e-9, 4e-9)
    for record in garbled(time, plus, minus):
        with pytest.raises(MeasureError) as raised:
            measure.full_swing_time(*record, 5e-9)
        assert not isinstance(raised.value, measure.NotRunning)


def test_window_mean_weights_by_time():
    # uneven steps: a ramp from 0 to 10 over 0..10 ns averages 3 between 2 and 4 ns
    time = np.concatenate([np.linspace(0, 5e-9, 11), np.linspace(5.5e-9, 10e-9, 4)])
    ramp = time * 1e9
    assert measure.window_mean(time, ramp, 2e-9, 4e-9) == pytest.approx(3.0)
    assert measure.window_mean(time, ramp, 0, 10e-9) == pytest.approx(5.0)
    assert measure.window_mean(time, -2 * ramp, 2e-9, 4e-9) == pytest.approx(-6.0)


def test_window_mean_needs_two_points():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        measure.window_mean(time, time, 2.1e-9, 2.9e-9)
    with pytest.raises(MeasureError):
        measure.window_mean(time, time[:5], 0, 10e-9)


# tuning figures

def test_kvco_slope_and_intercept():
    vc = [0.70, 0.80, 0.95]
    freq = [1.05e9, 1.25e9, 1.55e9]
    slope, intercept = measure.kvco(vc, freq)
    assert slope == pytest.approx(2.0e9)
    assert intercept == pytest.approx(-0.35e9)
    assert measure.kvco(vc, freq[::-1])[0] < 0


def test_kvco_least_squares():
    slope, intercept = measure.kvco([0, 1, 2, 3], [1.0, 3.0, 5.0, 8.0])
    assert slope == pytest.approx(2.3)
    assert intercept == pytest.approx(0.8)


@pytest.mark.parametrize("vc, freq", [([0.8], [1.25e9]), ([0.8, 0.8], [1.2e9, 1.3e9]), ([0.7, 0.8], [1.2e9])])
def test_kvco_bad_points_raise(vc, freq):
    with pytest.raises(MeasureError):
        measure.kvco(vc, freq)


def test_trim_steps_values():
    steps = measure.trim_steps([1.0e9, 1.05e9, 1.071e9])
    assert steps == pytest.approx([5.0, 2.0])


def test_largest_and_least_step_big_first():
    freqs = [1.0e9, 1.05e9, 1.071e9, 1.10313e9]
    assert measure.largest_step(freqs) == pytest.approx((5.0, 0))
    assert measure.least_step(freqs) == pytest.approx((2.0, 1))


def test_largest_and_least_step_big_last():
    freqs = [1.0e9, 1.02e9, 1.0506e9, 1.103130e9]
    assert measure.largest_step(freqs) == pytest.approx((5.0, 2))
    assert measure.least_step(freqs) == pytest.approx((2.0, 0))


def test_least_step_negative_when_not_monotonic():
    freqs = [1.0e9, 1.04e9, 1.0192e9, 1.05e9]
    pct, code = measure.least_step(freqs)
    assert pct == pytest.approx(-2.0)
    assert code == 1


def test_trim_steps_need_two_codes():
    with pytest.raises(MeasureError):
        measure.trim_steps([1.25e9])


def test_supply_sensitivity_sign_and_size():
    rising = measure.supply_sensitivity(1.17, 1.25e9, 1.20, 1.26e9)
    assert rising == pytest.approx((0.01 / 1.255) / (0.03 / 1.185))
    assert rising > 0
    falling = measure.supply_sensitivity(1.20, 1.25e9, 1.17, 1.26e9)
    assert falling == pytest.approx(-rising)


def test_supply_sensitivity_downward_step():
    down = measure.supply_sensitivity(1.26, 1.30e9, 1.23, 1.29e9)
    assert down == pytest.approx((-0.01 / 1.295) / (-0.03 / 1.245))
    assert down > 0


def test_supply_sensitivity_same_supply_raises():
    with pytest.raises(MeasureError):
        measure.supply_sensitivity(1.2, 1.25e9, 1.2, 1.26e9)


@pytest.mark.parametrize("values, worst", [
    ((-0.7, 0.1), 0.7),
    ((0.1, -0.7), 0.7),
    ((0.3, -0.2), 0.3),
    ((-0.2, 0.3, -0.25), 0.3),
])
def test_worst_sensitivity_by_magnitude(values, worst):
    assert measure.worst_sensitivity(values) == pytest.approx(worst)


def test_worst_sensitivity_empty_raises():
    with pytest.raises(MeasureError):
        measure.worst_sensitivity([])


def from_counts(counts):
    return [(count + 0.5) / 320e-9 for count in counts]


@pytest.mark.parametrize("counts, code", [
    ([380, 390, 398, 405, 412], 2),
    ([380, 390, 397, 401, 412], 3),
    ([390, 398, 402, 410], 1),
    ([390, 400, 410], 1),
    ([401, 420, 440], 0),
    ([300, 350, 399], 2),
    ([300, 350, 400], 2),
])
def test_trim_pick_hand_worked(counts, code):
    assert measure.trim_pick(from_counts(counts)) == code


def test_trim_pick_counts_by_floor():
    assert measure.trim_pick([399.6 / 320e-9, 400.7 / 320e-9, 420.2 / 320e-9]) == 1
    assert measure.trim_pick([399.6 / 320e-9, 401.2 / 320e-9, 420.2 / 320e-9]) == 0
    assert measure.trim_pick([399.6 / 320e-9, 402.2 / 320e-9, 420.2 / 320e-9]) == 0


def trim_law(code, p=0.25e-9, q=12e-9, n0=20.0):
    return 1 / (p + q / (n0 + np.asarray(code, dtype=float)))


def nearest_code(freqs, target=1.25e9):
    return int(np.argmin(np.abs(np.asarray(freqs) - target)))


@pytest.mark.parametrize("target", [1.25e9, 1.42e9, 1.88e9])
def test_pick_from_three_on_trim_law(target):
    freqs = trim_law(np.arange(32))
    known = nearest_code(freqs, target)
    assert known not in (0, 16, 31)
    assert measure.pick_from_three(freqs[0], freqs[16], freqs[31], target_hz=target) == known


def test_pick_from_three_on_straight_line():
    freqs = 0.7e9 + 0.0245e9 * np.arange(32)
    assert measure.pick_from_three(freqs[0], freqs[16], freqs[31]) == 22


def test_pick_from_three_falls_back_to_quadratic():
    freqs = 1.3e9 - 1e6 * (np.arange(32) - 19.6) ** 2
    known = nearest_code(freqs)
    assert known == 27
    assert measure.pick_from_three(freqs[0], freqs[16], freqs[31]) == known


def test_pick_from_three_ends_of_range():
    freqs = trim_law(np.arange(32))
    assert measure.pick_from_three(freqs[0], freqs[16], freqs[31], target_hz=0.5e9) == 0
    assert measure.pick_from_three(freqs[0], freqs[16], freqs[31], target_hz=3e9) == 31


@pytest.mark.parametrize("points", [(0.0, 1.2e9, 1.4e9), (1.0e9, -1.2e9, 1.4e9), (1.0e9, 1.2e9, math.nan),
                                    (1.0e9, math.inf, 1.4e9)])
def test_pick_from_three_bad_input_raises(points):
    with pytest.raises(MeasureError):
        measure.pick_from_three(*points)


def test_error_pct():
    assert measure.error_pct(1.25e9 * 1.03) == pytest.approx(3.0)
    assert measure.error_pct(1.25e9 * 0.97) == pytest.approx(3.0)
    assert measure.error_pct(1.0e9, target_hz=0.5e9) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        measure.error_pct(math.nan)
