import math

import numpy as np
import pytest

from benches import response as bench
from benches.session import SimulationError
from tauringtrim import measure, response
from tauringtrim.measure import MeasureError
from tauringtrim.response import ResponseError

KVCO = 2.4e9
DIRECT = 0.9e9
POLE = 6e6
TAU = 1 / (2 * math.pi * POLE)
DVC = 0.01


def ring_record(freq_of_time, stop, step=1e-12, stops_at=None):
    """Outputs of a differential ring whose frequency follows freq_of_time, as a transient run writes them."""
    time = np.arange(0, stop, step)
    rate = freq_of_time(time)
    phase = 2 * math.pi * np.concatenate([[0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))])
    half = 0.2 * np.sin(phase) * (time < stops_at if stops_at else 1)
    return {"time": time, "v(xdut.p4)": 0.6 + half, "v(xdut.n4)": 0.6 - half}


def ring_crossings(freq_of_time, stop):
    record = ring_record(freq_of_time, stop)
    return measure.crossings(record["time"], record["v(xdut.p4)"] - record["v(xdut.n4)"], 0.0, "rising",
                             hysteresis=0.05)


# transfer function

def test_transfer_ends_and_pole():
    low, high = response.transfer(KVCO, DIRECT, POLE, [0, 1e13])
    assert low == pytest.approx(KVCO)
    assert abs(high) == pytest.approx(DIRECT, rel=1e-5)

    # with nothing immediate, the pole alone: 3 dB and -45 deg at POLE in Hz, not in rad/s
    magnitude, phase = response.bode(KVCO, 0.0, POLE, [POLE])
    assert magnitude[0] == pytest.approx(KVCO / math.sqrt(2))
    assert phase[0] == pytest.approx(-45)


def test_input_lag_is_a_pole_on_every_path():
    # with K_direct equal to KVCO only the input's pole is left
    lag = 1e-9
    corner = 1 / (2 * math.pi * lag)
    magnitude, phase = response.bode(KVCO, KVCO, POLE, [corner], input_tau=lag)
    assert magnitude[0] == pytest.approx(KVCO / math.sqrt(2))
    assert phase[0] == pytest.approx(-45)
    assert response.transfer(KVCO, DIRECT, POLE, [0], input_tau=lag)[0] == pytest.approx(KVCO)


def test_zero_from_direct_gain():
    assert response.zero_hz(KVCO, DIRECT, POLE) == pytest.approx(POLE * KVCO / DIRECT)
    assert response.zero_hz(KVCO, 0.0, POLE) == math.inf
    magnitude, _ = response.bode(KVCO, DIRECT, POLE, [response.zero_hz(KVCO, DIRECT, POLE)])
    expected = KVCO * math.sqrt(2) / abs(1 + 1j * KVCO / DIRECT)
    assert magnitude[0] == pytest.approx(expected)


# step response

def test_step_immediate_share_and_time_constant():
    time = np.array([-1e-9, 0.0, TAU, 50 * TAU])
    df = response.step(KVCO, DIRECT, POLE, DVC, time)
    assert df[0] == 0
    assert df[1] == pytest.approx(DIRECT * DVC)
    assert df[2] == pytest.approx(DVC * (KVCO - (KVCO - DIRECT) / math.e))
    assert df[3] == pytest.approx(KVCO * DVC)
    assert response.step(KVCO, DIRECT, POLE, -DVC, time)[2] == pytest.approx(-df[2])


def test_step_through_input_lag_is_the_convolution():
    lag = 4e-9
    time = np.linspace(0, 200e-9, 20001)
    plain = response.step(KVCO, DIRECT, POLE, DVC, time)

    # the input's rate of change is exp(-t/lag)/lag, so df is its convolution with the plain step response
    rate = np.exp(-time / lag) / lag
    dt = time[1] - time[0]
    expected = np.array([np.sum(plain[k::-1] * rate[:k + 1]) * dt for k in range(0, time.size, 1000)])
    lagged = response.step(KVCO, DIRECT, POLE, DVC, time[::1000], input_tau=lag)
    assert lagged == pytest.approx(expected, abs=0.01 * KVCO * DVC)
    assert lagged[0] == 0


def test_step_where_lag_meets_pole_is_continuous():
    time = np.array([TAU, 3 * TAU])
    equal = response.step(KVCO, DIRECT, POLE, DVC, time, input_tau=TAU)
    near = response.step(KVCO, DIRECT, POLE, DVC, time, input_tau=TAU * (1 + 1e-4))
    assert equal == pytest.approx(near, rel=1e-3)


# measured frequency against time

def test_period_frequency_follows_a_step():
    start, lag = 1.4e9, 3e-9

    def rate(time):
        return start + response.step(KVCO, DIRECT, POLE, DVC, time - 20e-9, input_tau=lag)

    middles, freqs = response.period_frequency(ring_crossings(rate, 150e-9))
    assert freqs == pytest.approx(rate(middles), rel=1e-4)

    # a sine that starts at its crossing is counted from its next one, so the first period is the second
    assert middles[0] == pytest.approx(1.5 / start, rel=1e-3)


def test_fit_recovers_the_step():
    start, lag, at = 1.4e9, 3e-9, 20e-9

    def rate(time):
        return start + response.step(KVCO, DIRECT, POLE, DVC, time - at, input_tau=lag)

    middles, freqs = response.period_frequency(ring_crossings(rate, at + 5 * TAU))
    found = response.fit_step(middles - at, freqs, DVC, input_tau=lag)
    assert found["f_start"] == pytest.approx(start, rel=1e-5)
    assert found["kvco"] == pytest.approx(KVCO, rel=0.01)
    assert found["direct"] == pytest.approx(DIRECT, rel=0.01)
    assert found["tau"] == pytest.approx(TAU, rel=0.01)


def test_lagged_fit_finds_the_lag_as_well():
    start, lag, at = 1.4e9, 3e-9, 20e-9

    def rate(time):
        return start + response.step(KVCO, DIRECT, POLE, DVC, time - at, input_tau=lag)

    middles, freqs = response.period_frequency(ring_crossings(rate, at + 5 * TAU))
    found = response.fit_lagged_step(middles - at, freqs, DVC, 10e-9)
    assert found["input_tau"] == pytest.approx(lag, rel=0.02)
    assert found["direct"] == pytest.approx(DIRECT, rel=0.01)
    assert found["tau"] == pytest.approx(TAU, rel=0.01)

    # a record with no lag gives none
    middles, freqs = response.period_frequency(ring_crossings(lambda time: start + response.step(
        KVCO, DIRECT, POLE, DVC, time - at), at + 5 * TAU))
    assert response.fit_lagged_step(middles - at, freqs, DVC, 10e-9)["input_tau"] < 0.05 * lag


def test_settling_fit():
    time = np.linspace(2e-9, 40e-9, 50)
    found = response.fit_settling(time, 0.38 - 2e-3 * np.exp(-time / 6e-9))
    assert found["final"] == pytest.approx(0.38)
    assert found["amplitude"] == pytest.approx(-2e-3, rel=1e-4)
    assert found["tau"] == pytest.approx(6e-9, rel=1e-4)


# the bench's record of the step run

def stepped_ring(time):
    return 1.4e9 + response.step(KVCO, DIRECT, POLE, DVC, time - bench.STEP_AT - bench.EDGE / 2)


def test_step_record_gives_the_step_from_the_edge():
    middles, freqs = bench.step_record(ring_record(stepped_ring, bench.STEP_AT + 5 * TAU))
    assert np.all((middles < 0) | (middles > bench.CELL_SETTLE))
    found = response.fit_step(middles, freqs, DVC)
    assert found["direct"] == pytest.approx(DIRECT, rel=0.01)
    assert found["tau"] == pytest.approx(TAU, rel=0.01)


def test_load_lag_reads_the_lag_of_vcp_int_through_the_ripple():
    lag, origin = 0.7e-9, bench.STEP_AT + bench.EDGE / 2
    record = ring_record(lambda time: np.full_like(time, 1.3e9), bench.STEP_AT + 30e-9)
    time = record["time"]
    settled = np.where(time > origin, 1 - np.exp(-(time - origin) / lag), 0)
    record["v(xdut.vcp_int)"] = 0.4 - DVC * settled + 3e-4 * np.sin(2 * math.pi * 2.6e9 * time)
    assert bench.load_lag(record) == pytest.approx(lag, rel=0.03)


def test_vbn_settling_from_the_period_means():
    record = ring_record(lambda time: np.full_like(time, 1.3e9), bench.STEP_AT + 40e-9)
    time = record["time"]
    after = np.maximum(time - bench.STEP_AT - bench.EDGE / 2, 0)
    record["v(xdut.vbn)"] = 0.38 - 1e-3 * np.exp(-after / 6e-9) + 5e-5 * np.sin(2 * math.pi * 2.6e9 * time)
    assert bench.vbn_settling(record)["tau"] == pytest.approx(6e-9, rel=0.01)


def test_step_record_of_a_ring_that_stops_or_is_missing_raises():
    with pytest.raises(MeasureError, match="the ring stops"):
        bench.step_record(ring_record(stepped_ring, bench.STEP_AT + 5 * TAU, stops_at=bench.STEP_AT + TAU))
    record = ring_record(stepped_ring, bench.STEP_AT + 5 * TAU)
    del record["v(xdut.n4)"]
    with pytest.raises(MeasureError, match=r"no column 'v\(xdut.n4\)'"):
        bench.step_record(record)


# pole of the replica loop

def test_closed_loop_pole_of_a_one_pole_loop():
    # T = A / (1 + s/p) closes to a pole at p (1 + A)
    gain, pole = 400, 60e3
    freq = np.logspace(3, 10, 141)
    loop_gain = gain / (1 + 1j * freq / pole)
    found = bench.closed_loop_pole(freq, 20 * np.log10(np.abs(loop_gain)), np.degrees(np.angle(loop_gain)))
    assert found == pytest.approx(pole * (1 + gain), rel=0.01)


def test_closed_loop_pole_needs_negative_feedback():
    freq = np.logspace(3, 10, 141)
    with pytest.raises(SimulationError, match="not a negative feedback"):
        bench.closed_loop_pole(freq, np.full(141, 40.0), np.full(141, 180.0))


# inputs that give no figure

@pytest.mark.parametrize("marks, message", [
    ([], "at least 2 crossings"),
    ([1e-9], "at least 2 crossings"),
    ([1e-9, float("nan"), 3e-9], "non-finite"),
    ([1e-9, 2e-9, 2e-9, 3e-9], "does not follow"),
    ([1e-9, 2e-9, 3e-9, 6e-9, 7e-9], "stalls"),
    (["1e-9", "two"], "does not read as numbers"),
    (None, "non-finite"),
])
def test_bad_crossings_raise(marks, message):
    with pytest.raises(ResponseError, match=message):
        response.period_frequency(marks)


def test_bad_gains_raise():
    with pytest.raises(ResponseError, match="pole_hz must be positive"):
        response.transfer(KVCO, DIRECT, -POLE, [1e6])
    with pytest.raises(ResponseError, match="kvco must be finite"):
        response.step(float("nan"), DIRECT, POLE, DVC, [0.0])
    with pytest.raises(ResponseError, match="must be a number"):
        response.step(KVCO, None, POLE, DVC, [0.0])
    with pytest.raises(ResponseError, match="input_tau"):
        response.step(KVCO, DIRECT, POLE, DVC, [0.0], input_tau=-1e-9)
    with pytest.raises(ResponseError, match="zero or positive"):
        response.bode(KVCO, DIRECT, POLE, [-1e6])


def test_fit_needs_periods_either_side_of_the_step():
    time = np.linspace(1e-9, 100e-9, 50)
    with pytest.raises(ResponseError, match="0 periods before"):
        response.fit_step(time, np.full(50, 1.4e9), DVC)
    with pytest.raises(ResponseError, match="50 times against 49"):
        response.fit_step(time - 10e-9, np.full(49, 1.4e9), DVC)
    with pytest.raises(ResponseError, match="dvc"):
        response.fit_step(time - 10e-9, np.full(50, 1.4e9), 0.0)
