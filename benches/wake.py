import numpy as np

from benches import post
from benches.starts import fine_record, print_worst, start_time
from tauringtrim import measure
from tauringtrim.measure import MeasureError

WAKE = 10e-9
EN_RISES = 1010e-9
BIAS_BAND = 0.01
CASES = ("vcp0", "vcp025", "vctop")


def settled_vbn(name):
    """vbn of the awake operating point; wrdata of an operating point names its columns after the first source."""
    lines = (post.folder() / name).read_text().split("\n")
    names, values = lines[0].split(), lines[1].split() if len(lines) > 1 else []
    if len(values) != len(names) or names[-1] != "v(xdut.vbn)":
        raise MeasureError(f"{name}: expected one row ending in v(xdut.vbn), found {names} and {values}")
    return float(values[-1])


def bias_time(time, vbn, settled):
    """Time from the wake until vbn stays within 1% of its settled level, in ns; None if it never does by en."""
    before = time < EN_RISES
    outside = np.nonzero(before & (np.abs(vbn - settled) > BIAS_BAND * settled))[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if time[last + 1] >= EN_RISES:
        return None
    return (time[last + 1] - WAKE) * 1e9


def droop(time, vbn):
    """Largest fall of vbn after en rises, in % of its level just before."""
    before = measure.window_mean(time, vbn, EN_RISES - 5e-9, EN_RISES)
    return 100 * (before - vbn[time > EN_RISES].min()) / before


def main():
    bias, low, high, droops = [], [], [], []
    try:
        for case in CASES:
            settled = settled_vbn(f"wake_{case}_settled.txt")
            record = fine_record(f"wake_{case}_en_low.txt", EN_RISES + 8e-9)
            time, vbn = record[0], measure.column(record[3], "v(xdut.vbn)")
            settle = bias_time(time, vbn, settled)
            if settle is None:
                print(f"{case}: vbn is not within {BIAS_BAND:.0%} of {settled:.4g} V when en rises")
            else:
                post.figure(f"t_bias_{case}_ns", settle)
            bias.append(settle)
            droops.append(droop(time, vbn))
            post.figure(f"droop_{case}_pct", droops[-1])
            low.append(start_time(record, EN_RISES, f"{case} with en rising"))
            high.append(start_time(fine_record(f"wake_{case}_en_high.txt", 250e-9), WAKE, f"{case} with en high"))
            for name, values in (("en_low", low), ("en_high", high)):
                if values[-1] is not None:
                    post.figure(f"t_{name}_{case}_ns", values[-1])
    except MeasureError as error:
        post.fail("wake", error)
    print_worst("t_bias_ns", bias)
    print_worst("t_en_low_ns", low)
    print_worst("t_en_high_ns", high)
    post.figure("vbn_droop_pct", max(droops))


if __name__ == "__main__":
    main()
