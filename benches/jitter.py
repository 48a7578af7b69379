import math

import numpy as np

from benches import post
from tauringtrim import measure
from tauringtrim.measure import MeasureError

STAGES = 4
BAND_START = 1e6


def noise_rms(freq, density, stop):
    """Output noise voltage of the cell, integrated from BAND_START up to the ring frequency."""
    inside = (freq >= BAND_START) & (freq <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"{np.count_nonzero(inside)} noise points between {BAND_START:g} and {stop:.4g} Hz")
    return math.sqrt(np.trapezoid(density[inside] ** 2, freq[inside]))


def crossing_slew(data):
    """Median slope of p4 - n4 at its zero crossings after settling, in V/s."""
    time = measure.column(data, "time")
    difference = measure.column(data, "v(xdut.p4)") - measure.column(data, "v(xdut.n4)")
    marks = measure.crossings(time, difference, 0.0, "both", hysteresis=0.05)
    marks = marks[marks >= post.SETTLE]
    if len(marks) < 4:
        raise MeasureError(f"{len(marks)} crossings after settling")
    slope = np.gradient(difference, time)
    return float(np.median(np.abs(np.interp(marks, time, slope))))


def main():
    # sigma_period = sqrt(2 N) v_n / SR: each of the 2 N crossings in a period moves by the cell's
    # output noise v_n (rms, 1 MHz to f_osc) over the differential slew rate SR at the crossing
    try:
        ring = post.load("jitter_ring.txt")
        freq_osc = post.ring_frequency(ring)
        slew = crossing_slew(ring)
        table = np.loadtxt(post.folder() / "jitter_noise.txt", skiprows=1)
        noise = noise_rms(table[:, 0], table[:, -1], freq_osc)
    except (MeasureError, OSError, ValueError) as error:
        post.fail("jitter", error)
    print("jitter: an estimate from .noise of one cell held at its crossing, not a transient noise run")
    post.figure("noise_mv", noise * 1e3)
    post.figure("slew_v_per_ns", slew * 1e-9)
    post.figure("freq_ghz", freq_osc / 1e9)
    post.figure("period_jitter_ps", math.sqrt(2 * STAGES) * noise / slew * 1e12)


if __name__ == "__main__":
    main()
