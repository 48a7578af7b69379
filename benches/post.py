import os
import sys
from pathlib import Path

from benches.session import SETTLE, ring_frequency
from tauringtrim import measure

__all__ = ["SETTLE", "ring_frequency", "setting", "folder", "vdd", "load", "figure", "fail", "clock_figures"]


def setting(name):
    if not os.environ.get(f"SIGNOFF_{name}"):
        fail("post", f"SIGNOFF_{name} is not set (run through signoff sim)")
    return os.environ[f"SIGNOFF_{name}"]


def folder():
    return Path(setting("DIR"))


def vdd():
    return float(setting("VDD"))


def load(name):
    return measure.load_wrdata(folder() / name)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def fail(bench, error):
    print(f"{bench}: {error}", file=sys.stderr)
    sys.exit(1)


def clock_figures(data, supply, settle=SETTLE):
    """Frequency, duty cycle and swing of ck."""
    time, ck = measure.column(data, "time"), measure.column(data, "v(ck)")
    low, high = measure.swing(time, ck, settle)
    return (measure.single_ended_frequency(time, ck, supply / 2, settle),
            measure.duty_cycle(time, ck, supply / 2, settle), high - low)
