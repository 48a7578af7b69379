import sys
from pathlib import Path

from benches import session
from benches.session import RING, SimulationError
from tauringtrim import measure
from tauringtrim.measure import MeasureError

# code 0 runs near 0.64 GHz at ss_cold; this floor leaves 14% for mismatch and temperature
SLOWEST_CODE0_HZ = 0.55e9


def main():
    env = session.environment()
    folder = Path(env["dir"])
    deck, _ = session.write_deck(folder, "tauringtrim mismatch sample", session.FREE_RUNNING, Path.cwd())
    vectors = list(RING)
    figures, freqs = {}, {}

    # a stopped ring ends the sample with zeros; its last differential level keeps the sample's own mark
    with session.Session(deck, folder / "run.log") as spice:
        session.start(spice, vectors)
        stopped = None
        for code in (0, 16, 31, None):
            if code is None:
                code = measure.pick_from_three(freqs[0], freqs[16], freqs[31])
                if code in freqs:
                    break
            # run length from a frequency the code cannot fall below
            floor = {0: SLOWEST_CODE0_HZ, 16: 1.3 * freqs.get(0, 0), 31: 1.15 * freqs.get(16, 0)}.get(code)
            if code not in (0, 16, 31):
                floor = freqs[0] if code < 16 else freqs[16]

            # only code 0 runs far enough under 1.3 GHz for a longer step to keep the same share of a period
            step = session.max_step(floor) if code == 0 else "10p"
            data = session.ring_run(spice, f"code{code}.txt", vectors, session.stop_after(floor), step,
                                    code=code, vc=0.8)
            try:
                freqs[code] = session.ring_frequency(data)
            except MeasureError as error:
                stopped = error
                break
        spice.close()

    figures |= {f"f_code{known}_ghz": freqs[known] / 1e9 for known in (0, 16, 31) if known in freqs}
    if stopped:
        print(f"mc: ring stopped at code {code}: {stopped}")
        difference = measure.column(data, RING[0]) - measure.column(data, RING[1])
        figures |= {"oscillates": 0, "within_3pct": 0, "last_difference_v": difference[-1]}
    else:
        error = measure.error_pct(freqs[code])
        figures |= {"oscillates": 1, "within_3pct": int(error <= 3), "error_pct": error, "code": code,
                    "f_picked_ghz": freqs[code] / 1e9}

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError) as error:
        print(f"mc: {error}", file=sys.stderr)
        sys.exit(1)
