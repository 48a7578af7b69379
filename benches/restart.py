import numpy as np

from benches import post
from benches.starts import fine_record, print_worst, start_time
from tauringtrim import measure
from tauringtrim.measure import MeasureError

# restart.sp runs either its short or its long windows; its en source rises in 0.1 ns
RUN_ENDS = (47e-9, 67e-9)
CASES = ("low2", "low10")
EDGE = 0.1e-9


def en_edges(time, en):
    """Half-swing times of the en source's rises and falls, the first rise being from standby."""
    level = 0.5 * en.max()
    rises = measure.crossings(time, en, level, "rising")
    falls = measure.crossings(time, en, level, "falling")
    if rises.size != 3 or falls.size != 2:
        raise MeasureError(f"en rises {rises.size} and falls {falls.size} times, expected 3 and 2")
    return rises, falls


def case_figures(record, fall, rise, end):
    """Full swing after the rise (ns, or None), and vbn at the rise against its level before the fall (%)."""
    time, plus, minus, data = record
    inside = (time >= rise) & (time <= end)
    full = start_time((time[inside], plus[inside], minus[inside]), rise, f"rise at {rise * 1e9:.3g} ns")
    vbn = measure.column(data, "v(xdut.vbn)")
    before = measure.window_mean(time, vbn, fall - 2e-9, fall)
    return full, 100 * (np.interp(rise, time, vbn) / before - 1)


def main():
    try:
        record = fine_record("restart.txt", min(RUN_ENDS))
        time, data = record[0], record[3]
        ends = time[-1]
        if not any(abs(ends / run - 1) < 1e-6 for run in RUN_ENDS):
            raise MeasureError(f"restart.txt ends at {ends:.4g} s, not at one of the deck's runs")
        rises, falls = en_edges(time, measure.column(data, "v(enx)"))

        # counted from the start of each edge, as in the startup bench
        starts = rises[1:] - EDGE / 2
        stops = [falls[1], ends]
        figures = {case: case_figures(record, fall, rise, stop)
                   for case, fall, rise, stop in zip(CASES, falls, starts, stops)}
    except MeasureError as error:
        post.fail("restart", error)
    for case, (full, vbn_move) in figures.items():
        if full is not None:
            post.figure(f"t_full_swing_{case}_ns", full)
        post.figure(f"vbn_at_rise_{case}_pct", vbn_move)
    print_worst("t_full_swing_ns", [full for full, _ in figures.values()])


if __name__ == "__main__":
    main()
