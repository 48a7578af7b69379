from benches import post
from benches.starts import fine_record, print_worst, start_time
from tauringtrim.measure import MeasureError

RAMP = 200e-9
LEAST_SUPPLY = 1.14

# name: en rise (None where en follows the vdig domain), run's shortest end
CASES = {"vcp0_late": (400e-9, 408e-9), "vctop_late": (400e-9, 408e-9), "vcp0_asleep": (1400e-9, 1408e-9),
         "vcp0_tied": (None, 250e-9)}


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
