"""Writes the datasheet's curves (doc/datasheet_*.png) from a signoff run and a make response run.

    make plots RUN=build/signoff/tauringtrim RESPONSE_RUN=build/response/run
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from tauringtrim import model, response
from tauringtrim.make_parameters import figures

HERE = Path(__file__).parent
CODE_LINE = re.compile(r"^code\s+(\d+): ([0-9.]+) GHz$")
LIMITS = HERE.parent / "signoff" / "tauringtrim.limits.toml"
VDD = {corner["name"]: corner["vdd"] for corner in tomllib.loads(LIMITS.read_text())["corner"]}
SIZE = (5.0, 3.2)


class PlotError(RuntimeError):
    pass


def bench_log(run, bench, corner):
    path = Path(run) / "spec" / bench / corner / "command.log"
    if not path.exists():
        raise PlotError(f"no log of the {bench} bench at {corner}: {path}")
    return path


def trim_record(run, corner):
    """The trim bench's 32 frequencies (Hz) and figures at one corner."""
    log = bench_log(run, "trim", corner)
    freqs = {int(match[1]): float(match[2]) * 1e9 for match in map(CODE_LINE.match, log.read_text().splitlines())
             if match}
    if sorted(freqs) != list(range(32)):
        raise PlotError(f"the trim log at {corner} holds {len(freqs)} codes, not 32")
    found = figures(log)
    for name in ("code", "f_vc_low_ghz", "f_trim_ghz", "f_vc_high_ghz"):
        if name not in found:
            raise PlotError(f"the trim log at {corner} has no {name}")
    return np.array([freqs[code] for code in range(32)]), found


def response_figures(run):
    found = figures(bench_log(run, "response", "tt"))
    for name in ("k_direct_ghz_v", "pole_mhz", "kvco_model_ghz_v", "load_lag_ns"):
        if name not in found:
            raise PlotError(f"the response log has no {name}")
    return found


def frequency_against_vc(corners, records):
    figure, axes = plt.subplots(figsize=SIZE)
    for name, corner in corners.items():
        freqs, found = records[name]
        code, top = int(found["code"]), VDD[name] - 0.25
        vc = np.linspace(0.65, top, 60)
        line, = axes.plot(vc, model.frequency(corner, vc, code) / 1e9, label=f"{name}, code {code}")
        axes.plot([0.70, 0.80, top], [found["f_vc_low_ghz"], found["f_trim_ghz"], found["f_vc_high_ghz"]], "o",
                  color=line.get_color(), markersize=4)
    axes.axhspan(1.1, 1.4, color="0.9", zorder=0)
    axes.set(xlabel="Vc (V)", ylabel="frequency (GHz)", title="At the trimmed code: model (lines), extracted (dots)")
    axes.legend(fontsize=7)
    return figure


def frequency_against_code(corners, records):
    figure, axes = plt.subplots(figsize=SIZE)
    codes = np.arange(32)
    for name, corner in corners.items():
        line, = axes.plot(codes, records[name][0] / 1e9, "o", markersize=3, label=name)
        axes.plot(codes, model.frequency(corner, 0.8, codes) / 1e9, color=line.get_color(), linewidth=0.8)
    axes.axhline(1.25, color="0.5", linewidth=0.8)
    axes.set(xlabel="code", ylabel="frequency (GHz)", title="Vc 0.80 V: extracted (dots), model (lines)")
    axes.legend(fontsize=7)
    return figure


def kvco_against_vc(corners, records):
    figure, axes = plt.subplots(figsize=SIZE)
    for name, corner in corners.items():
        code = int(records[name][1]["code"])
        vc = np.linspace(0.70, VDD[name] - 0.25, 40)
        axes.plot(vc, model.kvco(corner, vc, code) / 1e9, label=f"{name}, code {code}")
    axes.set(xlabel="Vc (V)", ylabel="KVCO (GHz/V)", title="KVCO at the trimmed code, model")
    axes.legend(fontsize=7)
    return figure


def vc_to_frequency(found):
    kvco, direct, pole = found["kvco_model_ghz_v"] * 1e9, found["k_direct_ghz_v"] * 1e9, found["pole_mhz"] * 1e6
    points = np.logspace(5, 9.5, 200)
    magnitude, phase = response.bode(kvco, direct, pole, points, found["load_lag_ns"] * 1e-9)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    upper.semilogx(points, magnitude / 1e9)
    upper.set(ylabel="|H| (GHz/V)", title="Vc to frequency at tt, code 16, Vc 0.80 V")
    lower.semilogx(points, phase)
    lower.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    return figure


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/tauringtrim")
    parser.add_argument("--response", default="build/response/run")
    args = parser.parse_args()

    corners = model.load_parameters()
    try:
        records = {name: trim_record(args.run, name) for name in corners}
        drawings = {"f_vc": frequency_against_vc(corners, records), "f_code": frequency_against_code(corners, records),
                    "kvco": kvco_against_vc(corners, records),
                    "response": vc_to_frequency(response_figures(args.response))}
    except PlotError as error:
        sys.exit(f"plots: {error}")
    for name, figure in drawings.items():
        figure.tight_layout()
        figure.savefig(HERE / f"datasheet_{name}.png", dpi=100)
        print(f"wrote {HERE / f'datasheet_{name}.png'}")


if __name__ == "__main__":
    main()
