from benches import post
from tauringtrim import measure
from tauringtrim.measure import MeasureError

EN_RISES = 2e-9
CASES = ("vc080_code16", "vc070_code0", "vchigh_code31")


def standby_and_droop(data):
    """Supply current with en low (A) and the largest fall of vbn after en rises, in % of its level before."""
    time, vbn = measure.column(data, "time"), measure.column(data, "v(xdut.vbn)")
    current = -measure.window_mean(time, measure.column(data, "i(vsup)"), 0.2e-9, EN_RISES - 0.1e-9)
    before = measure.window_mean(time, vbn, 1e-9, EN_RISES - 0.1e-9)
    after = vbn[time > EN_RISES]
    if before <= 0 or after.size < 2:
        raise MeasureError(f"vbn {before:.3g} V before en rises, {after.size} points after it")
    return current, 100 * (before - after.min()) / before


def main():
    try:
        figures = {case: standby_and_droop(post.load(f"standby_{case}.txt")) for case in CASES}
    except MeasureError as error:
        post.fail("standby", error)
    for case, (current, droop) in figures.items():
        post.figure(f"standby_{case}_ma", current * 1e3)
        post.figure(f"droop_{case}_pct", droop)
    post.figure("standby_ma", figures["vc080_code16"][0] * 1e3)
    post.figure("vbn_droop_pct", max(droop for _, droop in figures.values()))


if __name__ == "__main__":
    main()
