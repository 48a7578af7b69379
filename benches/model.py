import sys
from pathlib import Path

from benches import session
from benches.session import RING, SETTLE, MIN_PERIODS, SimulationError
from tauringtrim import measure, model
from tauringtrim.measure import MeasureError
from tauringtrim.model import ModelError

# fitted away from every compared point, on both sides of Vc 0.70 V
FITTED = [(vc, code) for code in (4, 27) for vc in (0.65, 0.75, 0.85)]
COMPARED = [(vc, code) for code in (0, 16, 31) for vc in (0.70, 0.80, 0.85)]

# code 0 at Vc 0.85 V runs at 0.79 GHz at ss_cold, the slowest corner, and the first run is sized for
# 0.5 GHz; a run that proves too short for its periods is run again twice as long
FIRST_FLOOR_HZ = 0.5e9
LONGEST_S = 40e-9


def run_length(expected_hz):
    return SETTLE + (MIN_PERIODS + 1) / expected_hz + 0.3e-9


def measure_point(spice, vc, code, floor_hz):
    """Ring frequency at one point, from a run sized for floor_hz; a stopped ring raises either way."""
    stop = min(run_length(floor_hz), LONGEST_S)
    while True:
        data = session.ring_run(spice, f"vc{vc:.2f}_code{code}.txt", RING, f"{stop * 1e9:.2f}n", code=code, vc=vc)
        try:
            return session.ring_frequency(data)
        except MeasureError:
            if stop >= LONGEST_S:
                raise
            stop = min(2 * stop, LONGEST_S)


def measure_points(spice, points):
    """Frequencies at (vc, code) points, each run sized from the nearest point already measured.

    Frequency never falls as the code rises, and falls by less than (Vc / Vc')^6 as Vc does.
    """
    freqs = {}
    for vc, code in sorted(points, key=lambda point: (point[1], -point[0])):
        known = [(v, c) for v, c in freqs if c <= code and v >= vc]
        if known:
            near = max(known, key=lambda point: (point[1], -point[0]))
            floor = freqs[near] * (vc / near[0]) ** 6
        else:
            floor = FIRST_FLOOR_HZ
        freqs[(vc, code)] = measure_point(spice, vc, code, floor)
    return freqs


def main():
    env = session.environment()
    folder, temp = Path(env["dir"]), float(env["temp"])
    deck, _ = session.write_deck(folder, "tauringtrim model points", session.FREE_RUNNING, Path.cwd())
    with session.Session(deck, folder / "run.log") as spice:
        session.start(spice, list(RING))
        freqs = measure_points(spice, FITTED + COMPARED)
        spice.close()

    corner = model.fit(*zip(*[(vc, code, freqs[(vc, code)]) for vc, code in FITTED]), temp=temp)
    worst = 0.0
    for vc, code in FITTED + COMPARED:
        predicted = float(model.frequency(corner, vc, code))
        error = 100 * abs(predicted / freqs[(vc, code)] - 1)
        role = "fitted" if (vc, code) in FITTED else "compared"
        print(f"{role} vc {vc:.2f} code {code:2d}: transistors {freqs[(vc, code)] / 1e9:.5f} GHz, "
              f"model {predicted / 1e9:.5f} GHz, {error:.3f}%")
        if role == "compared":
            worst = max(worst, error)

    figures = {"error_pct": worst, "scale_ghz": corner.scale / 1e9, "vt_v": corner.vt, "slope": corner.slope,
               "self_load": corner.self_load, "load_exponent": corner.load_exponent, "temp_c": temp,
               "kvco_ghz_per_v": model.kvco(corner, 0.8, 16) / 1e9}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
