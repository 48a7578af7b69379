import sys
from pathlib import Path

from benches import session
from benches.session import RING, SETTLE, MIN_PERIODS, SimulationError
from tauringtrim import measure, model
from tauringtrim.measure import MeasureError


def clock_follows(data, ring, supply):
    time = measure.column(data, "time")
    clock = measure.single_ended_frequency(time, measure.column(data, "v(ck)"), supply / 2, SETTLE,
                                           min_periods=MIN_PERIODS)
    if abs(clock / ring - 1) > 0.005:
        raise MeasureError(f"ck runs at {clock / 1e9:.4f} GHz against a ring at {ring / 1e9:.4f} GHz")


def period_average(data, name):
    """Mean of a vector over the whole ring periods after settling."""
    time = measure.column(data, "time")
    difference = measure.column(data, RING[0]) - measure.column(data, RING[1])
    marks = measure.crossings(time, difference, 0.0, "rising", hysteresis=0.05)
    marks = marks[marks >= SETTLE]
    if len(marks) < MIN_PERIODS + 1:
        raise MeasureError(f"{len(marks) - 1} whole periods to average {name} over")
    return measure.window_mean(time, measure.column(data, name), marks[0], marks[-1])


def main():
    env = session.environment()
    folder, supply = Path(env["dir"]), float(env["vdd"])
    deck, sensed = session.write_deck(folder, "tauringtrim trim search", session.FREE_RUNNING, Path.cwd())
    blocks = {f"i_{prefix[5:].replace('.', '_')}{instance}_ma": f"i(v.{prefix}vsense_{instance})"
              for prefix, instance, _ in sensed}
    vectors = [*RING, "v(ck)", "i(vsup)", *blocks.values()]

    with session.Session(deck, folder / "run.log") as spice:
        session.start(spice, vectors)
        runs, freqs = [], []
        for code in range(32):
            stop = session.stop_after(freqs[-1]) if freqs else "12n"
            runs.append(session.ring_run(spice, f"code{code}_vc0.80.txt", vectors, stop, code=code, vc=0.8))
            freqs.append(session.ring_frequency(runs[-1]))
            clock_follows(runs[-1], freqs[-1], supply)
        pick = measure.trim_pick(freqs)
        low = session.ring_run(spice, f"code{pick}_vc0.70.txt", vectors, code=pick, vc=0.7)
        high = session.ring_run(spice, f"code{pick}_vc_high.txt", vectors, session.stop_after(freqs[pick]),
                                code=pick, vc=f"{supply - 0.25:.4f}")
        spice.close()

    f_low, f_high = session.ring_frequency(low), session.ring_frequency(high)
    clock_follows(low, f_low, supply)
    clock_follows(high, f_high, supply)
    least, _ = measure.least_step(freqs)
    largest, step_code = measure.largest_step(freqs)
    total = -period_average(runs[pick], "i(vsup)")
    weights = model.fit_trim(freqs)

    for code, freq in enumerate(freqs):
        print(f"code {code:2d}: {freq / 1e9:.5f} GHz")
    figures = {
        "error_pct": measure.error_pct(freqs[pick]), "f_vc_low_ghz": f_low / 1e9, "f_vc_high_ghz": f_high / 1e9,
        "min_step_pct": least, "max_step_pct": largest, "step_code": step_code, "code": pick,
        "f_trim_ghz": freqs[pick] / 1e9, "trim_range": freqs[-1] / freqs[0],
        "f_code0_ghz": freqs[0] / 1e9, "f_code31_ghz": freqs[-1] / 1e9,
        "power_mw": supply * total * 1e3, "i_supply_ma": total * 1e3,
        "self_load": weights.self_load, "weight_error_pct": weights.weight_error_pct(), "fit_rms_pct": weights.rms_pct,
        "unit_weight": weights.unit_weight(), "weight_spread_pct": weights.weight_spread_pct(),
    }
    figures |= {f"weight{bit}": share for bit, share in enumerate(weights.per_unit())}
    figures |= {name: period_average(runs[pick], vector) * 1e3 for name, vector in blocks.items()}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, model.ModelError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
