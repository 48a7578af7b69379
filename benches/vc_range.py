import numpy as np

from benches import post
from tauringtrim import measure
from tauringtrim.measure import MeasureError

# vcp holds each level over one of these windows, after a 20 ns ramp; frequency is taken 1 ns into it
WINDOWS = [(0, 12e-9)] + [((32 + 32 * level) * 1e-9, (44 + 32 * level) * 1e-9) for level in range(6)]
FALLING_VCP = np.array([1, 1, 1, -1, -1, -1])
SETTLE = 1e-9
TOLERANCE_PCT = -0.1


def level_frequencies(data):
    time = measure.column(data, "time")
    plus, minus = measure.column(data, "v(xdut.p4)"), measure.column(data, "v(xdut.n4)")
    freqs = []
    for start, end in WINDOWS:
        inside = time <= end
        begin = max(start + SETTLE, post.SETTLE)
        freqs.append(measure.frequency(time[inside], plus[inside], minus[inside], begin, min_periods=2))

    # the ring must also keep running through every step
    marks = measure.crossings(time, plus - minus, 0.0, "rising", hysteresis=0.05)
    marks = marks[marks >= post.SETTLE]
    longest = 1 / min(freqs)
    if len(marks) < 2 or np.diff(marks).max() > 2 * longest or time[-1] - marks[-1] > 2 * longest:
        raise MeasureError(f"the ring stalls between levels (longest level period {longest:.4g} s)")
    return np.array(freqs)


def main():
    steps = []
    try:
        for code in (0, 31):
            freqs = level_frequencies(post.load(f"range_code{code}.txt"))
            steps += list(100 * (freqs[1:] / freqs[:-1] - 1) * FALLING_VCP)
            post.figure(f"f_vcp0_code{code}_ghz", freqs[3] / 1e9)
    except MeasureError as error:
        post.fail("vc_range", error)
    least = min(steps)
    post.figure("least_step_pct", least)
    post.figure("monotonic", int(least >= TOLERANCE_PCT))


if __name__ == "__main__":
    main()
