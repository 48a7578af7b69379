import os

from benches import post
from benches.starts import fine_record, print_worst, start_time
from tauringtrim.measure import MeasureError

# make powerup-slow runs the same cases on a 10 us ramp
RAMP = float(os.environ.get("POWERUP_RAMP_NS", "200")) * 1e-9
LEAST_SUPPLY = 1.14
WINDOW = 8e-9

# name: en rise (None where en follows the vdig domain), run's shortest end
EN_LATE = RAMP + 200e-9
CASES = {"vcp0_late": (EN_LATE, EN_LATE + WINDOW), "vctop_late": (EN_LATE, EN_LATE + WINDOW),
         "vcp0_asleep": (EN_LATE + 1e-6, EN_LATE + 1e-6 + WINDOW), "vcp0_tied": (None, RAMP + 50e-9)}


def main():
    supply_ready = RAMP * min(1.0, LEAST_SUPPLY / post.vdd())
    late, tied = [], []
    try:
        for case, (en_rises, ends) in CASES.items():
            record = fine_record(f"powerup_{case}.txt", ends)
            origin = supply_ready if en_rises is None else en_rises
            value = start_time(record, origin, case)
            if value is not None:
                post.figure(f"t_{case}_ns", value)
            (tied if en_rises is None else late).append(value)
    except MeasureError as error:
        post.fail("powerup", error)
    print_worst("t_from_en_ns", late)
    print_worst("t_from_supply_ns", tied)


if __name__ == "__main__":
    main()
