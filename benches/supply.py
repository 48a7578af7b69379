import numpy as np

from benches import post
from tauringtrim import measure
from tauringtrim.measure import MeasureError


def point(code, stepped):
    data = post.load(f"supply_code{code}_{stepped}.txt")
    return float(np.mean(measure.column(data, "v(vsup)"))), post.ring_frequency(data)


def main():
    try:
        signed = {code: measure.supply_sensitivity(*point(code, 0), *point(code, 1)) for code in (0, 16, 31)}
        worst = measure.worst_sensitivity(list(signed.values()))
    except MeasureError as error:
        post.fail("supply", error)
    for code, value in signed.items():
        post.figure(f"sensitivity_code{code}", value)
    post.figure("sensitivity", worst)


if __name__ == "__main__":
    main()
