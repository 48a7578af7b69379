import math
import os
import sys
from pathlib import Path

import numpy as np

from benches import loop, session, trim
from benches.session import RING, SimulationError
from tauringtrim import measure, model, response
from tauringtrim.measure import MeasureError
from tauringtrim.response import ResponseError

VC = 0.8
CODE = 16
DVC = 0.01
EDGE = 10e-12
TIME_CONSTANTS = 5
BEFORE = 20e-9
END_SPAN = 10e-9
CELL_SETTLE = 0.5e-9
LONGEST_LAG = 50e-12
LONGEST_INPUT_LAG = 3e-9
LAG_SPAN = 5e-9
VECTORS = [*RING, "v(vcp)", "v(vctl)", "v(xdut.vbn)", "v(xdut.vcp_int)"]

# the loop's own step, a series source at the break stepped with the ring running; the fit starts once the
# loop's second pole (above 100 MHz) has gone
PROBE = 2e-3
LOOP_FROM = 5e-9
PROBE_STEP = ["* series source at the break, stepped by probe at the time of the vcp step",
              "vprobe xdut.vbn_amp xdut.vbn pwl(0 0 {at} 0 {at+edge} {probe})", ".param probe=0"]

# vbn is still settling some 30 ns after the ring starts, so the step waits 40 ns
STEP_AT = 40e-9
STEPPED = "vctl vctl vslow pwl(0 {vdd-vc} {at} {vdd-vc} {at+edge} {vdd-vc-dvc})"
STEP_PARAMS = f".param dvc=0 at=1 edge={EDGE}"

STIFF = ["* the fixture's 2 kOhm shorted, so that vcp takes the step at once; its 4 ns lag is near the loop's",
         "* own time constant and would hide the immediate share",
         "rstiff vctl vcp 1",
         "* with the filter shorted, vcp stands on the pin's drop at the operating point, held by a 1 us low-pass,",
         "* so that neither the ring's ripple nor the drop's move after the step reaches it",
         "rslow vref vslow_rc 100k", "cslow vslow_rc 0 10p", "eslow vslow 0 vslow_rc 0 1"]
HELD = ["* vbn forced by a source, with the amplifier's output moved off it", ".param vbn_held=0.4",
        "vheld xdut.vbn 0 {vbn_held}"]


def cpu_seconds(spice):
    """User and system CPU time of the session's ngspice process so far."""
    fields = Path(f"/proc/{spice.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def timed(spice, what, run, *args, **params):
    begin = cpu_seconds(spice)
    result = run(spice, *args, **params)
    print(f"cpu of {what}: {cpu_seconds(spice) - begin:.1f} s")
    return result


def deck(folder, name, title, body, edit=None):
    (folder / name).mkdir(exist_ok=True)
    path, _ = session.write_deck(folder / name, f"tauringtrim response: {title}", body, Path.cwd(), edit)
    return path


def stepped_body():
    body = [STEPPED if line.startswith("vctl ") else line for line in session.FREE_RUNNING]
    if STEPPED not in body:
        raise SimulationError("no vctl line in the free-running bench body to replace")
    return [*body, STEP_PARAMS, *STIFF]


# replica loop

def closed_loop_pole(freq, gain_db, phase_deg):
    """-3 dB frequency of T/(1+T), the response of vbn to a move of vcp."""
    if abs(phase_deg[0]) > 30:
        raise SimulationError(f"loop gain phase {phase_deg[0]:.1f} deg at {freq[0]:.3g} Hz, not a negative feedback")
    loop_gain = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))
    closed = np.abs(loop_gain / (1 + loop_gain))
    closed /= closed[0]
    below = np.flatnonzero(closed < 1 / math.sqrt(2))
    if len(below) == 0:
        raise SimulationError("T/(1+T) stays within 3 dB up to the last frequency")
    k = below[0]
    share = (closed[k - 1] - 1 / math.sqrt(2)) / (closed[k - 1] - closed[k])
    return float(np.exp(np.log(freq[k - 1]) + share * (np.log(freq[k]) - np.log(freq[k - 1]))))


def replica_loop(folder):
    with session.Session(deck(folder, "loop", "replica loop", loop.PROBED, loop.broken_at_vbn),
                         folder / "loop" / "run.log") as spice:
        spice.run("set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"alterparam vc={VC}",
                  f"alterparam code={CODE}", "reset")
        gain = timed(spice, "loop gain", loop.loop_gain, f"loop_vc{VC}_code{CODE}.txt")
        spice.close()
    margin, unity, dc_gain = loop.margin(*gain)
    pole = closed_loop_pole(*gain)
    print(f"loop, ring stopped: dc gain {dc_gain:.1f} dB, unity gain at {unity / 1e6:.3f} MHz, "
          f"phase margin {margin:.1f} deg, T/(1+T) down 3 dB at {pole / 1e6:.3f} MHz")
    return unity, pole


def ring_marks(data):
    time = measure.column(data, "time")
    return measure.crossings(time, measure.column(data, RING[0]) - measure.column(data, RING[1]), 0.0, "rising",
                             hysteresis=0.05)


def period_means(data, name, marks):
    """Mean of a vector over every whole ring period between marks, at the period's middle."""
    if len(marks) < 2:
        raise MeasureError(f"{len(marks)} crossings to average {name} over")
    time, values = measure.column(data, "time"), measure.column(data, name)
    means = [measure.window_mean(time, values, start, stop) for start, stop in zip(marks[:-1], marks[1:])]
    return (marks[:-1] + marks[1:]) / 2, np.array(means)


def vbn_settling(data):
    """Time constant of vbn's settling after a step, from LOOP_FROM on."""
    middles, vbn = period_means(data, "v(xdut.vbn)", ring_marks(data))
    after = middles >= STEP_AT + EDGE / 2 + LOOP_FROM
    return response.fit_settling(middles[after] - STEP_AT - EDGE / 2, vbn[after])


# The loop bench's ac holds for the ring stopped at its operating point, where the ring's side of vbn carries
# about 1.4 pF more than it does over a running ring's cycle, and the loop is some 20% slower there. The pole
# therefore comes from a step at the break with the ring running.
def running_loop(folder, stop):
    with session.Session(deck(folder, "loop_step", "replica loop step", [*stepped_body(), *PROBE_STEP],
                              loop.broken_at_vbn), folder / "loop_step" / "run.log") as spice:
        session.start(spice, VECTORS)
        stepped = timed(spice, f"loop step run ({stop * 1e9:.0f} ns)", session.ring_run, "loop_step.txt", VECTORS,
                        f"{stop * 1e9:.1f}n", vc=VC, code=CODE, dvc=0, at=STEP_AT, probe=PROBE)
        spice.close()
    found = vbn_settling(stepped)
    pole = 1 / (2 * math.pi * found["tau"])
    print(f"loop, ring running: vbn returns with {found['tau'] * 1e9:.3f} ns after a {PROBE * 1e3:.0f} mV step at "
          f"the break (rms {found['rms'] * 1e6:.1f} uV), closed-loop pole {pole / 1e6:.3f} MHz")
    return pole


# ring runs

def step_and_levels(folder, stop):
    """The step run, then 12 ns runs at either level with the loop closed."""
    with session.Session(deck(folder, "step", "vcp step", stepped_body()), folder / "step" / "run.log") as spice:
        session.start(spice, VECTORS)
        stepped = timed(spice, f"step run ({stop * 1e9:.0f} ns)", session.ring_run, "step.txt", VECTORS,
                        f"{stop * 1e9:.1f}n", vc=VC, code=CODE, dvc=DVC, at=STEP_AT)
        levels = {vc: timed(spice, f"ring run at Vc {vc:.2f} V", session.ring_run, f"closed_vc{vc:.2f}.txt",
                            VECTORS, vc=vc, code=CODE, dvc=0) for vc in (VC, VC + DVC)}
        spice.close()
    return stepped, levels


def held_levels(folder, vbn):
    with session.Session(deck(folder, "held", "vbn held", [*stepped_body(), *HELD], loop.broken_at_vbn),
                         folder / "held" / "run.log") as spice:
        session.start(spice, VECTORS)
        held = {vc: timed(spice, f"ring run at Vc {vc:.2f} V, vbn held", session.ring_run, f"held_vc{vc:.2f}.txt",
                          VECTORS, vc=vc, code=CODE, vbn_held=f"{vbn:.6f}") for vc in (VC, VC + DVC)}
        spice.close()
    return held


# the step record

def before_step(time, values):
    return measure.window_mean(time, values, STEP_AT - BEFORE, STEP_AT)


def input_lag(time, vcp):
    """Time constant of vcp after the step, as the area between its settled level and its record."""
    start = before_step(time, vcp)
    end = float(np.mean(vcp[time >= time[-1] - END_SPAN]))
    if abs(end - start) < 0.5 * DVC:
        raise MeasureError(f"vcp moves {1e3 * (end - start):.2f} mV across the step, not about {-1e3 * DVC:.0f} mV")
    after = time >= STEP_AT
    return float(np.trapezoid((end - vcp[after]) / (end - start), time[after])) - EDGE / 2


def load_lag(data):
    """Time constant of vcp_int, the loads' gate node, over the whole periods in the LAG_SPAN after the step.

    Means over whole periods keep the time constant of an exponential and lose the ring's ripple.
    """
    origin = STEP_AT + EDGE / 2
    marks = ring_marks(data)
    middles, means = period_means(data, "v(xdut.vcp_int)", marks[(marks >= origin) & (marks <= origin + LAG_SPAN)])
    return response.fit_settling(middles - origin, means)["tau"]


def step_record(data):
    """Frequency of every period from BEFORE ahead of the step, with time taken from the middle of the edge."""
    time = measure.column(data, "time")
    origin = STEP_AT + EDGE / 2
    marks = ring_marks(data)
    marks = marks[marks >= STEP_AT - BEFORE] - origin
    if len(marks) < 2:
        raise MeasureError(f"{len(marks)} crossings after {STEP_AT - BEFORE:.4g} s")
    if time[-1] - origin - marks[-1] > 2.5 * np.median(np.diff(marks)):
        raise MeasureError(f"no crossing after {marks[-1] + origin:.4g} s, record ends {time[-1]:.4g} s "
                           "(the ring stops)")
    middles, freqs = response.period_frequency(marks)

    # the period that holds the edge averages both levels, and the first one after it still holds the cells'
    # own settling to the new vcp (2.7 MHz under the loop's exponential at tt), so both are left out
    kept = (marks[1:] <= 0) | (marks[:-1] >= CELL_SETTLE)
    return middles[kept], freqs[kept]


def agreement(found, expected):
    return 100 * (found / expected - 1)


def model_kvco(corner):
    corners = model.load_parameters()
    if corner not in corners:
        raise model.ModelError(f"no model parameters for corner {corner}")
    return float(model.kvco(corners[corner], VC, CODE))


def main():
    env = session.environment()
    folder = Path(env["dir"])

    # block figures
    unity, stopped_pole = replica_loop(folder)
    stopped_tau = 1 / (2 * math.pi * stopped_pole)
    pole = running_loop(folder, STEP_AT + TIME_CONSTANTS * stopped_tau)
    tau = 1 / (2 * math.pi * pole)
    stepped, closed = step_and_levels(folder, STEP_AT + TIME_CONSTANTS * tau)
    time = measure.column(stepped, "time")
    vbn = before_step(time, measure.column(stepped, "v(xdut.vbn)"))
    held = held_levels(folder, vbn)

    f_closed = {vc: session.ring_frequency(data) for vc, data in closed.items()}
    f_held = {vc: session.ring_frequency(data) for vc, data in held.items()}
    kvco_runs = (f_closed[VC + DVC] - f_closed[VC]) / DVC
    direct = (f_held[VC + DVC] - f_held[VC]) / DVC
    vbn_closed = [trim.period_average(data, "v(xdut.vbn)") for data in closed.values()]
    print(f"closed-loop 12 ns runs: {f_closed[VC] / 1e9:.5f} and {f_closed[VC + DVC] / 1e9:.5f} GHz, "
          f"vbn {vbn_closed[0]:.5f} and {vbn_closed[1]:.5f} V")
    print(f"vbn held at {vbn:.5f} V: {f_held[VC] / 1e9:.5f} and {f_held[VC + DVC] / 1e9:.5f} GHz")
    print(f"KVCO {kvco_runs / 1e9:.4f} GHz/V (closed-loop runs), K_direct {direct / 1e9:.4f} GHz/V, "
          f"pole {pole / 1e6:.3f} MHz, tau {tau * 1e9:.3f} ns (ring running); "
          f"{stopped_pole / 1e6:.3f} MHz, {stopped_tau * 1e9:.3f} ns (ring stopped)")

    # the step record
    lag = input_lag(time, measure.column(stepped, "v(vcp)"))
    if lag > LONGEST_LAG:
        raise MeasureError(f"vcp follows the step with a lag of {lag * 1e12:.0f} ps, not at once")
    loads = load_lag(stepped)
    middles, freqs = step_record(stepped)
    found = response.fit_lagged_step(middles, freqs, DVC, LONGEST_INPUT_LAG)
    start = float(np.mean(freqs[middles < 0]))
    end = float(np.mean(freqs[middles >= middles[-1] - END_SPAN]))
    vbn_tail = vbn_settling(stepped)
    print(f"held at Vc {VC:.2f} V against the step run before the step: {agreement(f_held[VC], start):+.3f}%")
    print(f"step record: {len(freqs)} periods, vcp lag {lag * 1e12:.1f} ps, vcp_int lag {loads * 1e12:.0f} ps, "
          f"fit rms {found['rms'] / 1e6:.3f} MHz, vbn settles with {vbn_tail['tau'] * 1e9:.3f} ns")
    figures = {
        "kvco_runs_ghz_v": kvco_runs / 1e9, "k_direct_ghz_v": direct / 1e9, "unity_gain_mhz": unity / 1e6,
        "stopped_pole_mhz": stopped_pole / 1e6, "stopped_tau_ns": stopped_tau * 1e9,
        "pole_mhz": pole / 1e6, "tau_ns": tau * 1e9, "vcp_lag_ps": lag * 1e12, "load_lag_ns": loads * 1e9,
        "f_before_ghz": start / 1e9, "held_offset_pct": agreement(f_held[VC], start),
        "final_step_mhz": found["kvco"] * DVC / 1e6, "end_step_mhz": (end - start) / 1e6,
        "immediate_step_mhz": found["direct"] * DVC / 1e6, "tau_fit_ns": found["tau"] * 1e9,
        "input_lag_fit_ns": found["input_tau"] * 1e9, "vbn_tau_ns": vbn_tail["tau"] * 1e9,
        "final_vs_runs_pct": agreement(found["kvco"], kvco_runs),
        "immediate_vs_direct_pct": agreement(found["direct"], direct), "tau_vs_pole_pct": agreement(found["tau"], tau),
        "tau_vs_stopped_pole_pct": agreement(found["tau"], stopped_tau),
        "input_lag_vs_loads_pct": agreement(found["input_tau"], loads),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # against the model's response
    kvco = model_kvco(env["corner"])
    predicted = found["f_start"] + response.step(kvco, direct, pole, DVC, middles, input_tau=loads)
    print(f"final step: fitted {found['kvco'] * DVC / 1e6:.3f} MHz, last {END_SPAN * 1e9:.0f} ns "
          f"{(end - start) / 1e6:.3f} MHz; KVCO dVc {kvco * DVC / 1e6:.3f} MHz (model), "
          f"{kvco_runs * DVC / 1e6:.3f} MHz (closed-loop runs)")
    print(f"immediate step: fitted {found['direct'] * DVC / 1e6:.3f} MHz; K_direct dVc {direct * DVC / 1e6:.3f} MHz")
    print(f"time constant: fitted {found['tau'] * 1e9:.3f} ns; 1/wp {tau * 1e9:.3f} ns with the ring running, "
          f"{stopped_tau * 1e9:.3f} ns from the loop bench's ac, 1/(2 pi unity gain) {1e9 / (2 * math.pi * unity):.3f} ns")
    print(f"input lag: fitted {found['input_tau'] * 1e12:.0f} ps; vcp_int {loads * 1e12:.0f} ps")
    print(f"rms of the record from the model's response: {np.sqrt(np.mean((predicted - freqs) ** 2)) / 1e6:.3f} MHz")
    zero = response.zero_hz(kvco, direct, pole)
    points = np.array([1e6, 10e6, pole, zero, 100e6, 1e9])
    for point, magnitude, phase in zip(points, *response.bode(kvco, direct, pole, points, loads)):
        print(f"H at {point / 1e6:8.3f} MHz: {magnitude / 1e9:.4f} GHz/V, {phase:+.2f} deg")
    figures = {
        "kvco_model_ghz_v": kvco / 1e9, "zero_mhz": zero / 1e6, "input_pole_mhz": 1e-6 / (2 * math.pi * loads),
        "final_vs_model_pct": agreement(found["kvco"], kvco),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ResponseError, model.ModelError, SimulationError, OSError) as error:
        print(f"response: {error}", file=sys.stderr)
        sys.exit(1)
