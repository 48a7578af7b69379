import numpy as np

from benches import post
from tauringtrim import measure
from tauringtrim.measure import MeasureError, NotRunning

# the pacing source in the decks keeps steps below 10 ps; a longer one means rows are missing
LONGEST_STEP = 10e-12
EN_ON = "v(xdut.en_on)"


def fine_record(name, ends):
    """Time and ring outputs of one start run, fine-stepped from the internal enable on."""
    data = post.load(name)
    time = measure.column(data, "time")
    if time[0] > 1e-10 or time[-1] < ends * (1 - 1e-6):
        raise MeasureError(f"{name}: record runs from {time[0]:.4g} to {time[-1]:.4g} s, the run to {ends:.4g} s")
    enable = measure.column(data, EN_ON)
    rises = measure.crossings(time, enable, 0.5 * enable[-1], "rising")
    if enable[-1] < 0.5 * post.vdd() or (rises.size == 0 and enable[0] < 0.5 * enable[-1]):
        raise MeasureError(f"{name}: the internal enable ends at {enable[-1]:.3g} V and never rises")

    # a run that starts enabled is fine-stepped throughout
    start = rises[-1] - 50e-12 if rises.size else time[0]
    steps = np.diff(time)
    fine = time[:-1] >= start
    if steps[fine].max() > LONGEST_STEP * 1.01:
        at = int(np.argmax(np.where(fine, steps, 0)))
        raise MeasureError(f"{name}: step of {steps[at]:.4g} s after {time[at]:.4g} s, where the ring may start")
    return time, measure.column(data, "v(xdut.p4)"), measure.column(data, "v(xdut.n4)"), data


def start_time(record, origin, case):
    """Time from origin to full swing in ns, or None with the reason printed."""
    time, plus, minus = record[:3]
    try:
        return measure.full_swing_time(time, plus, minus, origin) * 1e9
    except NotRunning as outcome:
        print(f"{case} never reached full swing ({outcome})")
        return None


def print_worst(figure, values):
    """The worst case's figure, printed only where every case has one."""
    if values and all(value is not None for value in values):
        post.figure(figure, max(values))
