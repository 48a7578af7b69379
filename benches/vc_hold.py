import numpy as np

from benches import post
from tauringtrim import measure
from tauringtrim.measure import MeasureError

BAND_PCT = 1.0
LIMIT = 200e-9
SHORTEST_TAIL = 50e-9
LAST_SPAN = 20e-9


def hold_window(time, control):
    """Start and end of the hold, from the control source leaving its first level and coming back."""
    first = control[0]
    away = np.flatnonzero(np.abs(control - first) > 0.01)
    if len(away) == 0:
        raise MeasureError("the control source never leaves its first level")
    down = np.flatnonzero(control < 0.01)
    if len(down) == 0:
        raise MeasureError("the control source never reaches 0 V")
    back = np.flatnonzero((np.abs(control - first) <= 0.01) & (time > time[down[-1]]))
    if len(back) == 0:
        raise MeasureError("the control source does not return to its first level")
    return time[away[0]], time[back[0]]


def period_frequencies(time, plus, minus, begin):
    """Frequency of every whole ring period that starts after begin, with the start of each."""
    marks = measure.crossings(time, plus - minus, 0.0, "rising", hysteresis=0.05)
    marks = marks[marks >= begin]
    if len(marks) < 2:
        raise MeasureError(f"the ring has no whole period after {begin:.4g} s")
    return marks[:-1], 1 / np.diff(marks)


def recovery(starts, freqs, reference, release, end):
    """Time from the release until every later period stays within the band around reference."""
    outside = np.flatnonzero(np.abs(freqs / reference - 1) * 100 > BAND_PCT)
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(freqs) - 1:
        raise MeasureError(f"the last period before {end:.4g} s is still {100 * (freqs[-1] / reference - 1):+.2f}% "
                           "from the frequency before the hold")
    settled = starts[outside[-1] + 1]
    if end - settled < SHORTEST_TAIL:
        raise MeasureError(f"the ring is within {BAND_PCT}% only from {settled:.4g} s, too near the end of the run "
                           "to show that it stays there")
    return settled - release


def main():
    try:
        data = post.load("hold.txt")
        time = measure.column(data, "time")
        plus, minus = measure.column(data, "v(xdut.p4)"), measure.column(data, "v(xdut.n4)")
        start, release = hold_window(time, measure.column(data, "v(level)"))
        before = time <= start
        reference = measure.frequency(time[before], plus[before], minus[before], post.SETTLE, min_periods=4)

        # the ring must run through the whole hold, not only return after it
        held = (time >= start + 0.1 * (release - start)) & (time <= release)
        during = measure.frequency(time[held], plus[held], minus[held], time[held][0])

        starts, freqs = period_frequencies(time, plus, minus, release)
        recovered = recovery(starts, freqs, reference, release, time[-1])
        last = time >= time[-1] - LAST_SPAN
        final = measure.frequency(time[last], plus[last], minus[last], time[last][0], min_periods=4)
    except MeasureError as error:
        post.fail("vc_hold", error)
    post.figure("f_before_ghz", reference / 1e9)
    post.figure("f_hold_ghz", during / 1e9)
    post.figure("f_end_ghz", final / 1e9)
    post.figure("end_offset_pct", 100 * (final / reference - 1))
    post.figure("worst_after_pct", 100 * np.max(np.abs(freqs / reference - 1)))
    post.figure("t_recover_ns", recovered * 1e9)
    post.figure("recovered", int(recovered <= LIMIT))


if __name__ == "__main__":
    main()
