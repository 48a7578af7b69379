import numpy as np

from benches import post
from tauringtrim import measure
from tauringtrim.measure import MeasureError, NotRunning

EN_RISES = 1e-9
CODES = (0, 31)
CASES = {"t_full_swing_ns": "vc070", "t_full_swing_vcp0_ns": "vcp0", "t_full_swing_vcp025_ns": "vcp025"}

# stop and largest step of every transient in startup.sp, so that a record cut short or thinned out fails as
# garbled and never reads as a ring that stopped
RUN_ENDS = 12e-9
LONGEST_STEP = 10e-12


def record(name):
    """Time and ring outputs of one run, which must cover the whole transient."""
    data = post.load(name)
    time = measure.column(data, "time")
    if time[0] > 0 or time[-1] < RUN_ENDS * (1 - 1e-6):
        raise MeasureError(f"{name}: record runs from {time[0]:.4g} to {time[-1]:.4g} s, "
                           f"the transient to {RUN_ENDS:.4g} s")
    steps = np.diff(time)
    if steps.max() > LONGEST_STEP * 1.01:
        at = int(np.argmax(steps))
        raise MeasureError(f"{name}: step of {steps[at]:.4g} s after {time[at]:.4g} s, "
                           f"longer than the transient's {LONGEST_STEP:.4g} s (rows missing)")
    return time, measure.column(data, "v(xdut.p4)"), measure.column(data, "v(xdut.n4)")


def main():
    try:
        records = {(case, code): record(f"start_{case}_code{code}.txt") for case in CASES.values() for code in CODES}
        for figure, case in CASES.items():
            times = []
            for code in CODES:
                try:
                    times.append(measure.full_swing_time(*records[case, code], EN_RISES))
                except NotRunning as outcome:
                    print(f"{case} at code {code} never reached full swing ({outcome}), so {figure} is not printed")

            # a case that fails to start leaves its row unmeasured and the other cases printed
            if len(times) == len(CODES):
                post.figure(figure, max(times) * 1e9)
    except MeasureError as error:
        post.fail("startup", error)


if __name__ == "__main__":
    main()
