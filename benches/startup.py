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
    try:
        worst = {figure: max(full_swing(f"start_{case}_code{code}.txt") for code in (0, 31))
                 for figure, case in CASES.items()}
    except MeasureError as error:
        post.fail("startup", error)
    for figure, seconds in worst.items():
        post.figure(figure, seconds * 1e9)


if __name__ == "__main__":
    main()
