import numpy as np

from benches import post
from benches.starts import fine_record
from tauringtrim import measure
from tauringtrim.measure import MeasureError

CODES = (31,)
FALL_ENDS = 66e-9
RUN_ENDS = 76e-9
FRACTION = 0.9


def full_swing_vc(record):
    """Vc at which the ring's peaks reach 90% of their level at Vc 0.70 V for good; None if they never do."""
    time, plus, minus, data = record
    vc = measure.column(data, "v(vdd)") - measure.column(data, "v(vcp)")
    value = plus - minus
    marks = measure.crossings(time, value, 0.0, "both", hysteresis=0.02)
    held = marks[marks > FALL_ENDS + 1e-9]
    if held.size < 6:
        raise MeasureError(f"{held.size} crossings while Vc is held at its top, not oscillating")
    bounds = np.searchsorted(time, marks)
    peaks = np.array([np.abs(value[a:max(b, a + 1)]).max() for a, b in zip(bounds[:-1], bounds[1:])])
    settled = float(np.median(peaks[marks[:-1] > FALL_ENDS + 1e-9]))
    low = np.nonzero(peaks < FRACTION * settled)[0]
    first = 0 if low.size == 0 else int(low[-1]) + 1
    if first >= peaks.size:
        return None
    return float(np.interp(marks[first], time, vc))


def main():
    found = []
    for code in CODES:
        try:
            record = fine_record(f"topstart_code{code}.txt", RUN_ENDS)
        except MeasureError as error:
            post.fail("topstart", error)
        try:
            level = full_swing_vc(record)
        except MeasureError as error:
            print(f"code {code}: {error}")
            level = None
        if level is None:
            print(f"code {code}: the ring is not at full swing with Vc held at its top, so no figure")
        else:
            post.figure(f"vc_code{code}_v", level)
        found.append(level)
    if all(level is not None for level in found):
        post.figure("vc_full_swing_v", max(found))


if __name__ == "__main__":
    main()
