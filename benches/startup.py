from benches import post
from tauringtrim import measure
from tauringtrim.measure import MeasureError

EN_RISES = 1e-9
CASES = {"t_full_swing_ns": "vc070", "t_full_swing_vcp0_ns": "vcp0", "t_full_swing_vcp025_ns": "vcp025"}


def full_swing(name):
    data = post.load(name)
    return measure.full_swing_time(measure.column(data, "time"), measure.column(data, "v(xdut.p4)"),
                                   measure.column(data, "v(xdut.n4)"), EN_RISES)


def main():
    failures = []
    for figure, case in CASES.items():
        try:
            worst = max(full_swing(f"start_{case}_code{code}.txt") for code in (0, 31))
        except MeasureError as error:
            failures.append(f"{figure}: {error}")
            continue
        post.figure(figure, worst * 1e9)

    # each case that did start is printed first, so one case that fails hides no other
    if failures:
        post.fail("startup", "; ".join(failures))


if __name__ == "__main__":
    main()
