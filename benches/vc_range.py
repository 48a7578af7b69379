import numpy as np

from benches import post
from tauringtrim import measure
from tauringtrim.measure import MeasureError

SETTLE = 1e-9
FLAT_V_PER_S = 1e3
SHORTEST_HOLD = 3e-9
TOLERANCE_PCT = -0.1


def holds(time, control):
    """Windows where the control source stands still, with its level in each."""
    slope = np.abs(np.diff(control) / np.diff(time))
    flat = np.concatenate([[False], slope < FLAT_V_PER_S, [False]])
    edges = np.flatnonzero(flat[1:] != flat[:-1])
    windows = [(time[start], time[end]) for start, end in zip(edges[::2], edges[1::2])
               if time[end] - time[start] >= SHORTEST_HOLD]
    if len(windows) < 3:
        raise MeasureError(f"{len(windows)} hold levels of the control source, expected at least 3")
    levels = [float(np.interp((start + end) / 2, time, control)) for start, end in windows]
    return windows, levels


def level_frequencies(data):
    time = measure.column(data, "time")
    plus, minus = measure.column(data, "v(xdut.p4)"), measure.column(data, "v(xdut.n4)")
    windows, levels = holds(time, measure.column(data, "v(level)"))
    # every level is read over the same span, the shortest hold, because the ring still settles after a ramp
    span = min(end - start for start, end in windows)
    freqs = []
    for start, _ in windows:
        begin = max(start + SETTLE, post.SETTLE)
        inside = time <= begin + span - SETTLE
        freqs.append(measure.frequency(time[inside], plus[inside], minus[inside], begin, min_periods=2))

    # the ring must also keep running through every ramp
    marks = measure.crossings(time, plus - minus, 0.0, "rising", hysteresis=0.05)
    marks = marks[marks >= post.SETTLE]
    longest = 1 / min(freqs)
    if len(marks) < 2 or np.diff(marks).max() > 2 * longest or time[-1] - marks[-1] > 2 * longest:
        raise MeasureError(f"the ring stalls between levels (longest level period {longest:.4g} s)")
    return np.array(freqs), np.array(levels)


def monotonic_steps(freqs, levels):
    """Percent change of frequency from each level to the next, signed so that a fall as Vc rises is negative."""
    direction = np.sign(levels[:-1] - levels[1:])
    if np.any(direction == 0):
        raise MeasureError("two neighbouring holds at the same control level")
    return 100 * (freqs[1:] / freqs[:-1] - 1) * direction


def main():
    steps = []
    try:
        for code in (0, 31):
            freqs, levels = level_frequencies(post.load(f"range_code{code}.txt"))
            steps += list(monotonic_steps(freqs, levels))
            post.figure(f"f_vcp0_code{code}_ghz", freqs[np.argmin(levels)] / 1e9)
    except MeasureError as error:
        post.fail("vc_range", error)
    least = min(steps)
    post.figure("least_step_pct", least)
    post.figure("monotonic", int(least >= TOLERANCE_PCT))


if __name__ == "__main__":
    main()
