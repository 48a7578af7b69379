import math
from pathlib import Path

import numpy as np

EDGES = ("rising", "falling", "both")


class MeasureError(ValueError):
    """A waveform or a list of results that gives no valid figure."""


class NotRunning(MeasureError):
    """A well-formed waveform of a ring that never starts, stops, or has not settled by the end of the record."""


# waveform files

def load_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into {name: array}."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    lines = text.splitlines()
    filled = [number for number, line in enumerate(lines) if line.strip()]
    if not filled:
        raise MeasureError(f"{path}: empty file")

    names = lines[filled[0]].split()
    if _is_number(names[0]):
        raise MeasureError(f"{path}: line {filled[0] + 1} has no vector names (set wr_vecnames)")
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, expected time")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: repeated columns {repeated} (set wr_singlescale)")
    rows = filled[1:]
    if not rows:
        raise MeasureError(f"{path}: header only, no data rows")

    try:
        table = np.loadtxt(lines[rows[0]:], comments=None, ndmin=2)
    except ValueError:
        table = None
    if table is None or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        _raise_garbled(path, lines, rows, names)

    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(
            f"{path}: line {rows[row] + 1}: time {time[row]:.9g} does not increase")
    return {name: table[:, k].copy() for k, name in enumerate(names)}


def _raise_garbled(path, lines, rows, names):
    for number in rows:
        fields = lines[number].split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number + 1} has {len(fields)} columns, header has {len(names)}")
        for name, field in zip(names, fields):
            if not _is_number(field) or not math.isfinite(float(field)):
                raise MeasureError(f"{path}: line {number + 1}, column {name}: bad number {field!r}")
    raise MeasureError(f"{path}: data rows do not read as numbers")


def column(data, name):
    """One vector of a loaded file, by its exact name."""
    try:
        return data[name]
    except KeyError:
        raise MeasureError(f"no column {name!r}, file has {', '.join(data)}") from None


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


# crossings and periods

def crossings(time, value, level, edge, hysteresis=0.0):
    """Linearly interpolated times where value crosses level.

    With a hysteresis h, a crossing counts only once the value has gone from below
    level - h to above level + h (or back), so that noise near the level is ignored.
    """
    time, value = _series(time, value)
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {EDGES}, not {edge!r}")
    if not hysteresis >= 0:
        raise MeasureError(f"hysteresis must be zero or positive, not {hysteresis}")
    found = []
    for direction in ("rising", "falling"):
        if edge in (direction, "both"):
            found.append(_crossings(time, value, level, direction == "rising", hysteresis))
    return np.sort(np.concatenate(found))


def _crossings(time, value, level, rising, hysteresis):
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    change = change[above[change + 1] == rising]
    if hysteresis > 0:
        state = np.where(value > level + hysteresis, 1, np.where(value < level - hysteresis, -1, 0))
        marked = np.nonzero(state)[0]
        states = state[marked]
        turn = np.nonzero(states[1:] != states[:-1])[0] + 1
        target = 1 if rising else -1
        arrivals = marked[turn[states[turn] == target]]
        change = change[np.searchsorted(change, arrivals - 1, side="right") - 1]
    t0, t1 = time[change], time[change + 1]
    v0, v1 = value[change], value[change + 1]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def _series(time, *values):
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(value, dtype=float) for value in values]
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("time must be a 1-D series of at least 2 samples")
    for array in arrays:
        if array.shape != time.shape:
            raise MeasureError(f"series of {array.shape} samples against time of {time.shape}")
    for array in (time, *arrays):
        if not np.all(np.isfinite(array)):
            raise MeasureError("series holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase strictly")
    return (time, *arrays)


def _settled(time, value, settle):
    keep = time >= settle
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no waveform after settling at {settle:.4g} s (record ends {time[-1]:.4g} s)")
    return time[keep], value[keep]


def _period_extremes(time, value, marks):
    start = np.searchsorted(time, marks)
    lows = np.minimum.reduceat(value, start)[:-1]
    highs = np.maximum.reduceat(value, start)[:-1]
    return lows, highs


def _periodic(time, value, level, settle, min_periods, min_swing, what):
    time, value = _settled(time, value, settle)
    if (value.max() - value.min()) / 2 < min_swing:
        raise MeasureError(
            f"{what}: amplitude {(value.max() - value.min()) / 2:.3g} V after settling, "
            f"below {min_swing} V (not oscillating)")

    marks = _crossings(time, value, level, True, min_swing / 2)
    periods = len(marks) - 1
    if periods < min_periods:
        raise MeasureError(
            f"{what}: {max(periods, 0)} whole periods after settling, fewer than {min_periods}")

    lengths = np.diff(marks)
    mean = (marks[-1] - marks[0]) / periods
    median = float(np.median(lengths))
    if lengths.max() > 1.5 * median:
        at = marks[int(np.argmax(lengths))]
        raise MeasureError(
            f"{what}: gap of {lengths.max():.4g} s after {at:.4g} s against a median period "
            f"of {median:.4g} s (oscillation stalls)")
    if time[-1] - marks[-1] > 2.5 * mean:
        raise MeasureError(
            f"{what}: no crossing after {marks[-1]:.4g} s, record ends {time[-1]:.4g} s "
            f"(oscillation stops)")

    lows, highs = _period_extremes(time, value, marks)
    amplitude = (np.median(highs) - np.median(lows)) / 2
    if amplitude < min_swing:
        raise MeasureError(f"{what}: amplitude {amplitude:.3g} V, below {min_swing} V")
    return marks


# frequency, duty cycle, swing and edges

def frequency(time, plus, minus, settle, min_periods=8, min_swing=0.1):
    """Frequency in Hz of the differential signal plus - minus from its rising zero crossings."""
    time, plus, minus = _series(time, plus, minus)
    marks = _periodic(time, plus - minus, 0.0, settle, min_periods, min_swing, "differential")
    return (len(marks) - 1) / (marks[-1] - marks[0])


def single_ended_frequency(time, value, level, settle, min_periods=8, min_swing=0.1):
    """Frequency in Hz of one signal from its rising crossings of level."""
    time, value = _series(time, value)
    marks = _periodic(time, value, level, settle, min_periods, min_swing, "single-ended")
    return (len(marks) - 1) / (marks[-1] - marks[0])


def duty_cycle(time, value, level, settle, min_swing=0.1):
    """Mean fraction of each whole period that the signal spends above level."""
    time, value = _series(time, value)
    time, value = _settled(time, value, settle)
    rises = _crossings(time, value, level, True, min_swing / 2)
    falls = _crossings(time, value, level, False, min_swing / 2)
    if len(rises) < 2:
        raise MeasureError(f"duty cycle: {max(len(rises) - 1, 0)} whole periods after settling")
    fractions = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise MeasureError(f"duty cycle: {len(inside)} falling crossings in the period at {start:.4g} s")
        fractions.append((inside[0] - start) / (end - start))
    return float(np.mean(fractions))


def window_mean(time, value, start, stop):
    """Time-weighted mean of value between start and stop, both included."""
    time, value = _series(time, value)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than 2 points between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def swing(time, value, settle):
    """Settled (low, high) levels, as medians of the per-period minima and maxima."""
    time, value = _series(time, value)
    time, value = _settled(time, value, settle)
    bottom, top = np.percentile(value, [5, 95])
    if top <= bottom:
        raise MeasureError("swing: waveform is flat after settling")
    marks = _crossings(time, value, (bottom + top) / 2, True, (top - bottom) / 4)
    if len(marks) < 2:
        raise MeasureError("swing: no whole period after settling")
    lows, highs = _period_extremes(time, value, marks)
    return float(np.median(lows)), float(np.median(highs))


def edge_time(time, value, low, high, settle):
    """Mean 20-to-80% rise time and fall time between the levels low and high."""
    time, value = _series(time, value)
    if not high > low:
        raise MeasureError(f"edge time: high level {high} not above low level {low}")
    time, value = _settled(time, value, settle)
    lower = low + 0.2 * (high - low)
    upper = low + 0.8 * (high - low)
    rise = _edge_pairs(_crossings(time, value, lower, True, 0.0),
                       _crossings(time, value, upper, True, 0.0))
    fall = _edge_pairs(_crossings(time, value, upper, False, 0.0),
                       _crossings(time, value, lower, False, 0.0))
    if not rise or not fall:
        raise MeasureError(f"edge time: {len(rise)} rising and {len(fall)} falling edges after settling")
    return float(np.mean(rise)), float(np.mean(fall))


def _edge_pairs(starts, ends):
    durations = []
    previous = -np.inf
    for end in ends:
        begun = starts[(starts < end) & (starts > previous)]
        if len(begun):
            durations.append(end - begun[-1])
        previous = end
    return durations


def full_swing_time(time, plus, minus, start, fraction=0.9, min_swing=0.1):
    """Time from start until the differential peak reaches fraction of its settled value for good.

    A ring that never starts, stops or fades at the end raises NotRunning, and a record
    that can't be measured raises MeasureError.
    """
    time, plus, minus = _series(time, plus, minus)
    if not 0 < fraction <= 1:
        raise MeasureError(f"fraction must lie in (0, 1], not {fraction}")
    time, value = _settled(time, plus - minus, start)

    # peak of every whole half period between zero crossings
    marks = np.unique(np.concatenate([_crossings(time, value, 0.0, True, 0.0),
                                      _crossings(time, value, 0.0, False, 0.0)]))
    begin = np.unique(np.searchsorted(time, marks))
    if len(begin) < 11:
        raise NotRunning(f"full swing: {max(len(begin) - 1, 0)} half periods after start, not oscillating")
    magnitude = np.abs(value)
    peaks = np.maximum.reduceat(magnitude, begin)[:-1]

    tail = peaks[-max(2, len(peaks) // 5):]
    half_period = float(np.median(np.diff(time[begin])[-len(tail):]))
    if time[-1] - time[begin[-1]] > 2.5 * 2 * half_period:
        raise NotRunning(f"full swing: no crossing after {marks[-1]:.4g} s (oscillation stops)")
    settled = float(np.median(tail))
    if settled < min_swing:
        raise NotRunning(f"full swing: settled amplitude {settled:.3g} V, below {min_swing} V")

    threshold = fraction * settled
    below = np.nonzero(peaks < threshold)[0]
    if len(below) == 0:
        return float(_peak_time(time, magnitude, begin, 0) - start)
    k = int(below[-1]) + 1
    if k == len(peaks):
        raise NotRunning("full swing: last peak is below threshold")

    # envelope crosses the threshold between the last low peak and the next
    t0, t1 = _peak_time(time, magnitude, begin, k - 1), _peak_time(time, magnitude, begin, k)
    p0, p1 = peaks[k - 1], peaks[k]
    return float(t0 + (t1 - t0) * (threshold - p0) / (p1 - p0) - start)


def _peak_time(time, magnitude, begin, k):
    first, last = begin[k], begin[k + 1]
    return time[first + int(np.argmax(magnitude[first:last]))]


# tuning figures

def kvco(vc, freq):
    """Least-squares slope (Hz/V) and intercept (Hz) of frequency against control voltage."""
    vc, freq = _points(vc, "vc"), _points(freq, "freq")
    if vc.size != freq.size:
        raise MeasureError(f"{vc.size} control voltages against {freq.size} frequencies")
    if vc.size < 2:
        raise MeasureError("kvco needs at least 2 points")
    spread = vc - vc.mean()
    if not np.any(spread):
        raise MeasureError("kvco: every point has the same control voltage")
    slope = float(np.sum(spread * (freq - freq.mean())) / np.sum(spread ** 2))
    return slope, float(freq.mean() - slope * vc.mean())


def trim_steps(freqs):
    """Percentage step from each code to the next, 100 (f[k+1] / f[k] - 1)."""
    freqs = _frequencies(freqs, 2)
    return [float(step) for step in 100 * (freqs[1:] / freqs[:-1] - 1)]


def largest_step(freqs):
    """(pct, code) of the largest step, code being the lower code of the step."""
    steps = trim_steps(freqs)
    code = int(np.argmax(steps))
    return steps[code], code


def least_step(freqs):
    """(pct, code) of the least step, negative where the trim is not monotonic."""
    steps = trim_steps(freqs)
    code = int(np.argmin(steps))
    return steps[code], code


def supply_sensitivity(vdd_a, f_a, vdd_b, f_b):
    """Signed (df/f)/(dV/V) between two supplies, relative to the means."""
    for name, number in (("vdd_a", vdd_a), ("f_a", f_a), ("vdd_b", vdd_b), ("f_b", f_b)):
        if not (math.isfinite(number) and number > 0):
            raise MeasureError(f"{name} must be positive and finite, not {number}")
    if vdd_a == vdd_b:
        raise MeasureError(f"both supplies are {vdd_a} V")
    relative_f = (f_b - f_a) / ((f_a + f_b) / 2)
    relative_vdd = (vdd_b - vdd_a) / ((vdd_a + vdd_b) / 2)
    return relative_f / relative_vdd


def worst_sensitivity(values):
    """Largest magnitude among signed sensitivities, returned as that magnitude."""
    values = _points(values, "sensitivity")
    if values.size == 0:
        raise MeasureError("no sensitivities given")
    return float(np.max(np.abs(values)))


def trim_pick(freqs, target_hz=1.25e9, window_s=320e-9):
    """Code the trim logic settles on, from the count floor(f * window) of every code."""
    freqs = _frequencies(freqs, 1)
    if not (window_s > 0 and target_hz > 0):
        raise MeasureError("target and window must be positive")
    target = round(target_hz * window_s)
    counts = np.floor(freqs * window_s).astype(int)
    under = np.nonzero(counts <= target)[0]
    if len(under) == 0:
        return 0
    code = int(under[-1])
    if code == len(counts) - 1:
        return code
    if abs(counts[code + 1] - target) < abs(counts[code] - target):
        return code + 1
    return code


def pick_from_three(f0, f16, f31, target_hz=1.25e9):
    """Code 0..31 nearest the target, from runs at codes 0, 16 and 31 alone.

    The trim law 1/f = p + q/(n0 + code) is fitted through the three points. Where no
    n0 > 0 fits, a quadratic in code through the three frequencies stands in.
    """
    given = np.array([f0, f16, f31, target_hz], dtype=float)
    if not np.all(np.isfinite(given)) or np.any(given <= 0):
        raise MeasureError(f"frequencies must be positive and finite, not {given.tolist()}")
    codes = np.arange(32)
    model = _trim_law(given[:3], codes)
    if model is None:
        model = np.polyval(np.polyfit([0, 16, 31], given[:3], 2), codes)
    return int(np.argmin(np.abs(model - target_hz)))


def _trim_law(freqs, codes):
    inverse = 1 / freqs
    lower, upper = inverse[0] - inverse[1], inverse[1] - inverse[2]
    if upper == 0:
        return None

    # the ratio of the two differences fixes n0 in closed form
    ratio = lower / upper
    scale = 15 * ratio / 16 - 1
    if not scale > 0:
        return None
    n0 = 31 / scale

    # 1/f nearly straight in code gives a huge n0 where p and q cancel, so use the quadratic
    if n0 > 1e4:
        return None
    q = lower * n0 * (n0 + 16) / 16
    p = inverse[0] - q / n0
    return 1 / (p + q / (n0 + codes))


def error_pct(f, target_hz=1.25e9):
    """Frequency error in percent of the target, 100 |f / target - 1|."""
    if not (math.isfinite(f) and f >= 0):
        raise MeasureError(f"frequency must be zero or positive and finite, not {f}")
    if not (math.isfinite(target_hz) and target_hz > 0):
        raise MeasureError(f"target must be positive and finite, not {target_hz}")
    return 100 * abs(f / target_hz - 1)


def _points(values, name):
    array = np.asarray(values, dtype=float).ravel()
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    return array


def _frequencies(freqs, least):
    freqs = _points(freqs, "frequency")
    if freqs.size < least:
        raise MeasureError(f"{freqs.size} frequencies given, at least {least} needed")
    if np.any(freqs <= 0):
        raise MeasureError("every frequency must be positive")
    return freqs
