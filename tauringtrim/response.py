import math

import numpy as np


class ResponseError(ValueError):
    """Inputs that give no valid response figure."""


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ResponseError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(value):
        raise ResponseError(f"{name} must be finite, not {value}")
    return value


def _array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ResponseError(f"{name} does not read as numbers: {error}") from None
    if not np.all(np.isfinite(array)):
        raise ResponseError(f"{name} holds a non-finite value")
    return array


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise ResponseError(f"{name} must be positive, not {value}")
    return value


# small-signal response from Vc to frequency

def zero_hz(kvco, direct, pole_hz):
    """Zero of H(s) in Hz, from K_direct = KVCO wp / wz; infinite when nothing is immediate."""
    kvco, direct, pole_hz = _positive("kvco", kvco), _finite("direct", direct), _positive("pole_hz", pole_hz)
    if direct == 0:
        return math.inf
    return pole_hz * kvco / direct


def transfer(kvco, direct, pole_hz, freq_hz, input_tau=0.0):
    """H(j 2 pi f) in Hz/V, with wp = 2 pi pole_hz.

    H(s) = KVCO (1 + s/wz) / ((1 + s/wp) (1 + s input_tau)) = (KVCO + K_direct s/wp) / ((1 + s/wp) (1 + s input_tau))

    input_tau is the lag of the loads' gate node behind the Vc pin, which every path from Vc passes.
    """
    kvco, direct, pole_hz = _positive("kvco", kvco), _finite("direct", direct), _positive("pole_hz", pole_hz)
    input_tau = _finite("input_tau", input_tau)
    if input_tau < 0:
        raise ResponseError(f"input_tau must be zero or positive, not {input_tau}")
    freq_hz = _array("frequency", freq_hz)
    if np.any(freq_hz < 0):
        raise ResponseError("frequencies must be zero or positive")
    s_over_wp = 1j * freq_hz / pole_hz
    return (kvco + direct * s_over_wp) / ((1 + s_over_wp) * (1 + 2j * math.pi * freq_hz * input_tau))


def bode(kvco, direct, pole_hz, freq_hz, input_tau=0.0):
    """Magnitude (Hz/V) and phase (degrees) of H over frequency."""
    h = transfer(kvco, direct, pole_hz, freq_hz, input_tau)
    return np.abs(h), np.degrees(np.angle(h))


def step(kvco, direct, pole_hz, dvc, time, input_tau=0.0):
    """Frequency change (Hz) after a step of dvc in Vc at time 0.

    df(t) = dVc (KVCO - (KVCO - K_direct) exp(-t/tau)), tau = 1/wp = 1/(2 pi pole_hz)

    With input_tau > 0, Vc itself follows the step with that time constant (the loop filter's
    resistor into the pin capacitance), and df is that input through H.
    """
    kvco, direct, pole_hz = _positive("kvco", kvco), _finite("direct", direct), _positive("pole_hz", pole_hz)
    dvc, input_tau = _finite("dvc", dvc), _finite("input_tau", input_tau)
    if input_tau < 0:
        raise ResponseError(f"input_tau must be zero or positive, not {input_tau}")
    time = _array("time", time)
    tau = 1 / (2 * math.pi * pole_hz)
    immediate, delayed = _shapes(np.maximum(time, 0), tau, input_tau)
    df = dvc * (direct * immediate + (kvco - direct) * delayed)
    return np.where(time >= 0, df, 0.0)


def _shapes(time, tau, input_tau):
    """Unit step responses of the input lag alone and of the input lag with the loop's pole."""
    if input_tau == 0:
        return np.ones_like(time), 1 - np.exp(-time / tau)
    immediate = 1 - np.exp(-time / input_tau)

    # the two-pole form cancels when the time constants meet, so the double pole takes over there
    if abs(tau - input_tau) < 1e-6 * tau:
        return immediate, 1 - (1 + time / tau) * np.exp(-time / tau)
    delayed = 1 - (tau * np.exp(-time / tau) - input_tau * np.exp(-time / input_tau)) / (tau - input_tau)
    return immediate, delayed


# measured frequency against time

def period_frequency(marks):
    """Frequency of every whole period between successive crossings of one edge, at the period's middle.

    A period more than 1.5 times the median means a ring that stalls, which raises rather than
    reading as a low frequency.
    """
    marks = _array("crossing times", marks)
    if marks.ndim != 1 or marks.size < 2:
        raise ResponseError(f"a whole period needs at least 2 crossings, not {marks.size}")
    periods = np.diff(marks)
    if np.any(periods <= 0):
        at = int(np.argmax(periods <= 0)) + 1
        raise ResponseError(f"crossing {at} at {marks[at]:.6g} s does not follow the one before")
    median = float(np.median(periods))
    if periods.max() > 1.5 * median:
        at = marks[int(np.argmax(periods))]
        raise ResponseError(f"period of {periods.max():.4g} s after {at:.6g} s against a median of {median:.4g} s "
                            "(the ring stalls)")
    return (marks[:-1] + marks[1:]) / 2, 1 / periods


# step response fitted to a record

def _golden(error, low, high, steps=60):
    """The point of [low, high] where a function with one minimum there is least."""
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(steps):
        inner_low, inner_high = high - ratio * (high - low), low + ratio * (high - low)
        if error(inner_low) < error(inner_high):
            high = inner_high
        else:
            low = inner_low
    return (low + high) / 2


def _log_search(error, shortest, longest, what):
    """The time constant between shortest and longest with the least error: a log grid, then golden sections."""
    grid = np.geomspace(shortest, longest, 121)
    errors = [error(tau) for tau in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise ResponseError(f"best {what} {grid[best]:.4g} s lies at the end of the search")
    return math.exp(_golden(lambda log_tau: error(math.exp(log_tau)), math.log(grid[best - 1]),
                            math.log(grid[best + 1])))


def fit_step(time, freq, dvc, input_tau=0.0, shortest_tau=1e-10, longest_tau=1e-6):
    """KVCO, K_direct and tau of the step response that fits a frequency record best.

    time is taken from the step, so the periods before it give the frequency it starts from.
    For each tau the rest is linear, so tau alone is searched.
    """
    time, freq = _array("time", time), _array("frequency", freq)
    if time.ndim != 1 or time.shape != freq.shape:
        raise ResponseError(f"{time.size} times against {freq.size} frequencies, in one series each")
    dvc, input_tau = _finite("dvc", dvc), _finite("input_tau", input_tau)
    if dvc == 0:
        raise ResponseError("dvc must not be zero")
    if input_tau < 0:
        raise ResponseError(f"input_tau must be zero or positive, not {input_tau}")
    before, after = np.count_nonzero(time < 0), np.count_nonzero(time >= 0)
    if before < 2 or after < 8:
        raise ResponseError(f"{before} periods before the step and {after} after it, at least 2 and 8 needed")
    if not 0 < shortest_tau < longest_tau:
        raise ResponseError(f"tau search from {shortest_tau} to {longest_tau} s is empty")

    def solve(tau):
        immediate, delayed = _shapes(np.maximum(time, 0), tau, input_tau)
        immediate, delayed = np.where(time >= 0, immediate, 0), np.where(time >= 0, delayed, 0)
        basis = np.column_stack([np.ones_like(time), dvc * delayed, dvc * (immediate - delayed)])
        coefficients, *_ = np.linalg.lstsq(basis, freq, rcond=None)
        return coefficients, float(np.sqrt(np.mean((basis @ coefficients - freq) ** 2)))

    tau = _log_search(lambda tau: solve(tau)[1], shortest_tau, longest_tau, "tau")
    (start, kvco, direct), rms = solve(tau)
    return {"f_start": start, "kvco": kvco, "direct": direct, "tau": tau, "input_tau": input_tau, "rms": rms}


def fit_lagged_step(time, freq, dvc, longest_input_tau, shortest_tau=1e-10, longest_tau=1e-6):
    """fit_step with the input lag searched as well, from 0 to longest_input_tau."""
    longest_input_tau = _positive("longest_input_tau", longest_input_tau)

    # a lag far from the record's can leave no tau inside the search, which counts as the worst fit
    def error(input_tau):
        try:
            return fit_step(time, freq, dvc, input_tau, shortest_tau, longest_tau)["rms"]
        except ResponseError:
            return math.inf

    grid = np.linspace(0, longest_input_tau, 41)
    errors = [error(lag) for lag in grid]
    best = int(np.argmin(errors))
    if best == len(grid) - 1:
        raise ResponseError(f"best input lag {grid[best]:.4g} s lies at the end of the search")
    input_tau = _golden(error, grid[max(best - 1, 0)], grid[best + 1])
    return fit_step(time, freq, dvc, input_tau, shortest_tau, longest_tau)


def fit_settling(time, values, shortest_tau=1e-10, longest_tau=1e-6):
    """Final level, amplitude and time constant of values = final + amplitude exp(-time/tau)."""
    time, values = _array("time", time), _array("values", values)
    if time.ndim != 1 or time.shape != values.shape:
        raise ResponseError(f"{time.size} times against {values.size} values, in one series each")
    if time.size < 4:
        raise ResponseError(f"{time.size} points to fit a settling to, at least 4 needed")

    def solve(tau):
        basis = np.column_stack([np.ones_like(time), np.exp(-(time - time[0]) / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        return coefficients, float(np.sqrt(np.mean((basis @ coefficients - values) ** 2)))

    tau = _log_search(lambda tau: solve(tau)[1], shortest_tau, longest_tau, "tau")
    (final, amplitude), rms = solve(tau)
    return {"final": final, "amplitude": amplitude * math.exp(time[0] / tau), "tau": tau, "rms": rms}
