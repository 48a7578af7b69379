import itertools

from benches import post
from tauringtrim import measure
from tauringtrim.measure import MeasureError

WINDOW = (5e-9, 10e-9)
CASES = [f"en{en}_code{code}_{vcp}" for en, code, vcp in itertools.product((0, 1), (0, 31), ("vcp0", "vctop"))]

# a shift of a tenth of the typical limits counts as a move when the shunt changes
SUPPLY_SCALE = 1e-6
VCP_SCALE = 1e-9


def currents(name):
    """Mean supply and bias pin current into the macro, mean vcp pin current, and ck and ibias extremes."""
    data = post.load(name)
    time = measure.column(data, "time")
    if time[-1] < WINDOW[1] * (1 - 1e-6):
        raise MeasureError(f"{name}: record ends at {time[-1]:.4g} s, before {WINDOW[1]:.4g} s")

    def mean(column):
        return measure.window_mean(time, measure.column(data, column), *WINDOW)

    ck, ibias = measure.column(data, "v(ck)"), measure.column(data, "v(ibias)")
    return (mean("i(vibias)") - mean("i(vsup)"), mean("i(vctl)"), ck.max(), ibias.min(), ibias.max(),
            mean("i(vibias)"))


def main():
    try:
        runs = {(case, shunt): currents(f"sleep_{case}{shunt}.txt") for case in CASES for shunt in ("", "_shunt")}
    except MeasureError as error:
        post.fail("sleep", error)
    for case in CASES:
        supply, vcp = runs[case, ""][:2]
        post.figure(f"supply_{case}_ua", supply * 1e6)
        post.figure(f"vcp_{case}_na", vcp * 1e9)
    values = list(runs.values())
    post.figure("supply_ua", max(value[0] for value in values) * 1e6)
    post.figure("vcp_pin_na", max(abs(value[1]) for value in values) * 1e9)
    post.figure("ck_mv", max(value[2] for value in values) * 1e3)
    post.figure("ibias_low_mv", min(value[3] for value in values) * 1e3)
    post.figure("ibias_high_mv", max(value[4] for value in values) * 1e3)
    post.figure("ibias_pin_na", max(abs(value[5]) for value in values) * 1e9)
    moves = [max(abs(runs[case, ""][0] - runs[case, "_shunt"][0]) / SUPPLY_SCALE,
                 abs(runs[case, ""][1] - runs[case, "_shunt"][1]) / VCP_SCALE) for case in CASES]
    post.figure("shunt_move_pct", 100 * max(moves))


if __name__ == "__main__":
    main()
