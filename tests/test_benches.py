import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import jitter, loop, session, startup, trim, vc_range
from benches.session import SimulationError
from tauringtrim.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "benches"
NGSPICE = shutil.which("ngspice")


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.12e")


# the bench's copy of the macro

def test_flat_macro_reads_includes_and_joins_lines():
    text = session.flat_macro(CASES / "macro.spice", CASES)
    assert ".subckt ring_core" in text
    assert "xcore vcp vbn rlow p4 n4  vdd vss ring_core" in text
    assert ".include" not in text


def test_macro_copy_leaves_out_what_the_netlist_defines():
    text = session.flat_macro(CASES / "macro.spice", CASES)
    kept = session.without_subcircuits(text, session.defined(".subckt RING_CORE a b\n.ends\n"))
    assert session.defined(text) == {"tauringtrim", "ring_core"}
    assert session.defined(kept) == {"tauringtrim"}
    assert "xcore vcp vbn rlow p4 n4  vdd vss ring_core" in kept


def test_sense_sources_on_own_blocks_only():
    text, sensed = session.with_sense_sources(session.flat_macro(CASES / "macro.spice", CASES))
    assert ("xdut.xcore.", "xreplica", "ring_core") in sensed
    assert ("xdut.", "xamp", "tauringtrim") in sensed
    assert [instance for _, instance, _ in sensed] == ["xreplica", "xstage1", "xamp", "xcore", "xout"]
    assert "xamp vcp rlow ibias vbn vdd_xamp vss replica_amp" in text
    assert "vsense_xamp vdd vdd_xamp 0" in text
    assert "xdecap vdd vss cap_cmim w=10u l=10u" in text


def test_loop_break_moves_amplifier_output_only():
    text = loop.broken_at_vbn(session.flat_macro(CASES / "macro.spice", CASES))
    assert "xamp vcp rlow ibias vbn_amp vdd vss replica_amp" in text
    assert "xout p4 n4 en_on en_off vbn ck vdd vss output_buffer" in text


def test_loop_break_needs_one_amplifier():
    with pytest.raises(SimulationError, match="0 replica_amp"):
        loop.broken_at_vbn(".subckt tauringtrim vdd\nxcore vdd ring_core\n.ends\n")


# ngspice in pipe mode

@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")
def test_singular_matrix_passes_only_when_stepping_completes():
    found = ["Warning: singular matrix:  check nodes xff.net2 and vsense#branch", "Note: Starting dynamic gmin stepping"]
    assert session.error_lines(found + ["Warning: True gmin stepping failed", "Note: Source stepping completed"]) == []
    assert session.error_lines(found + ["Note: Dynamic gmin stepping completed"]) == []
    assert session.error_lines(found + ["Warning: source stepping failed"]) == [found[0]]
    assert session.error_lines(["Error: no such vector v(x)"]) == ["Error: no such vector v(x)"]


def test_session_raises_on_missing_vector(tmp_path):
    shutil.copy(CASES / "broken.sp", tmp_path)
    with session.Session(tmp_path / "broken.sp", tmp_path / "run.log") as spice:
        spice.run("op")
        with pytest.raises(SimulationError, match="nothere"):
            spice.run("print v(nothere)")


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")
def test_session_raises_when_ngspice_ends(tmp_path):
    shutil.copy(CASES / "broken.sp", tmp_path)
    with session.Session(tmp_path / "broken.sp", tmp_path / "run.log") as spice:
        with pytest.raises(SimulationError, match="ngspice ended"):
            spice.run("quit")


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")
def test_probe_gives_loop_gain_of_known_loop(tmp_path):
    # gm (ro || rl) with the pole of co + cl: 19.17 dB, unity at 13.18 MHz, 96.3 deg
    shutil.copy(CASES / "loop_probe.sp", tmp_path)
    with session.Session(tmp_path / "loop_probe.sp", tmp_path / "run.log") as spice:
        spice.run("set wr_singlescale", "set wr_vecnames")
        pm, unity, dc = loop.margin(*loop.loop_gain(spice, "probe.txt"))
    gain = 1e-3 / (1 / 1e5 + 1 / 1e4)
    pole = 1 / (2 * math.pi * 12e-12 / (1 / 1e5 + 1 / 1e4))
    assert dc == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert unity == pytest.approx(pole * math.sqrt(gain ** 2 - 1), rel=0.01)
    assert pm == pytest.approx(180 - math.degrees(math.atan(math.sqrt(gain ** 2 - 1))), abs=0.2)


def test_margin_needs_a_unity_crossing():
    freq = np.logspace(3, 9, 7)
    with pytest.raises(SimulationError, match="no unity crossing"):
        loop.margin(freq, np.full(7, -3.0), np.zeros(7))
    with pytest.raises(SimulationError, match="stays above unity"):
        loop.margin(freq, np.full(7, 3.0), np.zeros(7))


# figures of the post scripts

def test_noise_integrated_over_band():
    freq = np.logspace(3, 10, 701)
    rms = jitter.noise_rms(freq, np.full(freq.size, 1e-8), 1e9)
    assert rms == pytest.approx(1e-8 * math.sqrt(1e9 - jitter.BAND_START), rel=1e-3)


def test_noise_band_must_hold_points():
    freq = np.logspace(3, 10, 8)
    with pytest.raises(MeasureError, match="noise points"):
        jitter.noise_rms(freq, np.ones(8), 1.2e9)


def test_slew_of_sine_at_crossings():
    time = np.linspace(0, 10e-9, 20001)
    columns = {"time": time, "v(xdut.p4)": 0.6 + 0.2 * np.sin(2 * math.pi * 1.25e9 * time),
               "v(xdut.n4)": 0.6 - 0.2 * np.sin(2 * math.pi * 1.25e9 * time)}
    assert jitter.crossing_slew(columns) == pytest.approx(2 * math.pi * 1.25e9 * 0.4, rel=1e-3)


def test_period_average_of_supply_current():
    time = np.linspace(0, 10e-9, 10001)
    phase = 2 * math.pi * 1.25e9 * time
    columns = {"time": time, "v(xdut.p4)": 0.8 + 0.2 * np.sin(phase), "v(xdut.n4)": 0.8 - 0.2 * np.sin(phase),
               "i(vsup)": -3e-3 + 1e-3 * np.sin(2 * phase)}
    assert trim.period_average(columns, "i(vsup)") == pytest.approx(-3e-3, rel=1e-4)


# holds of 6 ns joined by 10 ns ramps, vcp from 0.5 V down to 0 V and back
HOLDS = [(16e-9 * k, 16e-9 * k + 6e-9) for k in range(5)]
LEVELS = [0.5, 0.25, 0.0, 0.25, 0.5]


def ring_steps(freqs, stop_at=None):
    time = np.arange(0, HOLDS[-1][1], 2e-12)
    knots = [edge for window in HOLDS for edge in window]
    rate = np.interp(time, knots, np.repeat(freqs, 2))
    phase = 2 * math.pi * np.concatenate([[0], np.cumsum(rate[1:] * np.diff(time))])
    amplitude = np.where(time < stop_at, 0.3, 0.0) if stop_at else 0.3
    return {"time": time, "v(xdut.p4)": 0.8 + amplitude * np.sin(phase), "v(xdut.n4)": 0.8 - amplitude * np.sin(phase),
            "v(level)": np.interp(time, knots, np.repeat(LEVELS, 2))}


def test_level_frequencies_follow_steps():
    freqs = [1.0e9, 1.3e9, 1.5e9, 1.3e9, 1.0e9]
    found, levels = vc_range.level_frequencies(ring_steps(freqs))
    assert found == pytest.approx(freqs, rel=2e-3)
    assert levels == pytest.approx(LEVELS, abs=1e-9)


def test_level_frequencies_catch_a_stop():
    with pytest.raises(MeasureError):
        vc_range.level_frequencies(ring_steps([1.0e9] * 5, stop_at=40e-9))


def test_holds_need_three_levels():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasureError, match="hold levels"):
        vc_range.holds(time, 0.5 - 0.02e9 * time)


def test_steps_signed_by_control_direction():
    levels = np.array(LEVELS)
    rising_vc = vc_range.monotonic_steps(np.array([1.0, 1.3, 1.5, 1.3, 1.0]), levels)
    assert rising_vc == pytest.approx([30, 100 * (1.5 / 1.3 - 1), -100 * (1.3 / 1.5 - 1), -100 * (1 / 1.3 - 1)])
    falling = vc_range.monotonic_steps(np.array([1.3, 1.0, 1.5, 1.3, 1.0]), levels)
    assert falling.min() == pytest.approx(100 * (1.0 / 1.3 - 1))


# post scripts as signoff runs them

def run_post(module, folder, vdd="1.2"):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd}
    return subprocess.run([sys.executable, "-m", module], cwd=Path(__file__).parents[1], env=env,
                          capture_output=True, text=True)


def ring_and_clock(freq):
    time = np.linspace(0, 10e-9, 20001)
    phase = 2 * math.pi * freq * time
    return {"time": time, "v(xdut.p4)": 0.8 + 0.2 * np.sin(phase), "v(xdut.n4)": 0.8 - 0.2 * np.sin(phase),
            "v(ck)": 1.2 * (np.sin(phase) > 0)}


@pytest.mark.parametrize("gear", [1.24e9, 1.26e9])
def test_osc_post_prints_figures(tmp_path, gear):
    write_wrdata(tmp_path / "osc.txt", ring_and_clock(1.25e9))
    write_wrdata(tmp_path / "osc_gear.txt", ring_and_clock(gear))
    done = run_post("benches.osc", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["freq_ghz"]) == pytest.approx(1.25, rel=1e-3)
    assert float(figures["ck_freq_ghz"]) == pytest.approx(1.25, rel=1e-3)
    assert float(figures["ck_duty"]) == pytest.approx(0.5, abs=0.01)
    assert float(figures["gear_freq_ghz"]) == pytest.approx(gear / 1e9, rel=1e-3)
    assert float(figures["gear_offset_pct"]) == pytest.approx(100 * (gear / 1.25e9 - 1), abs=0.05)


def test_osc_post_fails_without_the_gear_run(tmp_path):
    write_wrdata(tmp_path / "osc.txt", ring_and_clock(1.25e9))
    done = run_post("benches.osc", tmp_path)
    assert done.returncode != 0
    assert "osc_gear.txt" in done.stderr
    assert "gear_offset_pct" not in done.stdout


def test_osc_post_fails_on_stopped_ring(tmp_path):
    time = np.linspace(0, 10e-9, 2001)
    write_wrdata(tmp_path / "osc.txt", {"time": time, "v(xdut.p4)": np.full(time.size, 0.8),
                                        "v(xdut.n4)": np.full(time.size, 0.8), "v(ck)": np.zeros(time.size)})
    done = run_post("benches.osc", tmp_path)
    assert done.returncode != 0
    assert "not oscillating" in done.stderr
    assert "freq_ghz" not in done.stdout


@pytest.mark.parametrize("module", ["benches.supply", "benches.restart"])
def test_post_fails_without_its_file(tmp_path, module):
    done = run_post(module, tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_command_bench_needs_signoff(tmp_path):
    done = run_post("benches.trim", tmp_path)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr


def test_max_step_keeps_a_share_of_the_period():
    assert session.max_step(1.3e9) == "10.00p"
    assert session.max_step(0.65e9) == "20.00p"
    assert session.max_step(0.866667e9) == "15.00p"
    assert session.max_step(0.3e9) == "20.00p"
    assert session.max_step(3e9) == "10.00p"


def standby_record(current, before, dip, dip_at=3e-9):
    time = np.linspace(0, 10e-9, 2001)
    vbn = np.where(time < 2e-9, before, before - dip * np.exp(-((time - dip_at) / 0.5e-9) ** 2))
    return {"time": time, "v(xdut.vbn)": vbn, "i(vsup)": np.full(time.size, -current)}


def test_standby_post_reads_current_and_droop(tmp_path):
    # the worst droop comes from a case other than the nominal one, in either order
    records = {"vc080_code16": (0.6e-3, 0.5, 0.01), "vc070_code0": (0.4e-3, 0.4, 0.02),
               "vchigh_code31": (2.0e-3, 0.5, 0.05)}
    for case, (current, before, dip) in records.items():
        write_wrdata(tmp_path / f"standby_{case}.txt", standby_record(current, before, dip))
    done = run_post("benches.standby", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert figures["standby_ma"] == pytest.approx(0.6, rel=1e-6)
    assert figures["standby_vchigh_code31_ma"] == pytest.approx(2.0, rel=1e-6)
    assert figures["vbn_droop_pct"] == pytest.approx(10.0, rel=1e-3)
    assert figures["droop_vc070_code0_pct"] == pytest.approx(5.0, rel=1e-3)


def test_standby_post_fails_without_a_case(tmp_path):
    write_wrdata(tmp_path / "standby_vc080_code16.txt", standby_record(0.6e-3, 0.5, 0.01))
    done = run_post("benches.standby", tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert "standby_ma" not in done.stdout


def start_record(tau, amplitude=0.4, stop=16e-9):
    # envelope 1 - exp(-t / tau) from en, so 90% of full swing comes 2.303 tau after en
    time = np.arange(0, stop + 1e-15, 5e-12)
    running = np.clip(time - startup.EN_RISES, 0, None)
    half = amplitude / 2 * (1 - np.exp(-running / tau)) * np.sin(2 * math.pi * 1.25e9 * running)
    return {"time": time, "v(xdut.p4)": 0.8 + half, "v(xdut.n4)": 0.8 - half}


def latched_record():
    # both outputs held near one level, as in the common-mode latch
    time = np.arange(0, 16e-9 + 1e-15, 5e-12)
    level = 0.61 + 1e-4 * np.random.default_rng(8).standard_normal(time.size)
    return {"time": time, "v(xdut.p4)": level, "v(xdut.n4)": np.full(time.size, 0.6)}


def write_starts(folder, taus):
    for (case, code), tau in taus.items():
        columns = latched_record() if tau is None else start_record(tau)
        write_wrdata(folder / f"start_{case}_code{code}.txt", columns)


STARTS = {("vc070", 0): 1e-9, ("vc070", 31): 1.5e-9, ("vcp0", 0): 1e-9, ("vcp0", 31): None,
          ("vcp025", 0): 0.8e-9, ("vcp025", 31): 0.6e-9}


def test_startup_post_prints_each_case_that_starts(tmp_path):
    write_starts(tmp_path, STARTS)
    done = run_post("benches.startup", tmp_path)
    assert done.returncode == 0, done.stderr
    printed = done.stdout.splitlines()
    figures = dict(line.split(" = ") for line in printed if " = " in line)
    assert set(figures) == {"t_full_swing_ns", "t_full_swing_vcp025_ns"}
    assert float(figures["t_full_swing_ns"]) == pytest.approx(1.5 * math.log(10), abs=0.2)
    assert float(figures["t_full_swing_vcp025_ns"]) == pytest.approx(0.8 * math.log(10), abs=0.2)
    assert [line for line in printed if " = " not in line] == [
        "vcp0 at code 31 never reached full swing (full swing: 0 half periods after start, not oscillating), "
        "so t_full_swing_vcp0_ns is not printed"]


def test_startup_post_prints_nothing_for_a_case_that_latches_at_both_codes(tmp_path):
    write_starts(tmp_path, STARTS | {("vcp0", 0): None})
    done = run_post("benches.startup", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "t_full_swing_vcp0_ns =" not in done.stdout
    assert "vcp0 at code 0 never reached full swing" in done.stdout
    assert "vcp0 at code 31 never reached full swing" in done.stdout


def test_startup_post_fails_without_a_record(tmp_path):
    write_starts(tmp_path, STARTS)
    (tmp_path / "start_vcp025_code31.txt").unlink()
    done = run_post("benches.startup", tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_startup_post_fails_on_a_cut_row(tmp_path):
    write_starts(tmp_path, STARTS)
    path = tmp_path / "start_vc070_code0.txt"
    lines = path.read_text().splitlines()
    lines[500] = " ".join(lines[500].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    done = run_post("benches.startup", tmp_path)
    assert done.returncode != 0
    assert "line 501 has 2 columns" in done.stderr


@pytest.mark.parametrize("keep, message", [(slice(0, 1000), "record runs from 0 to"),
                                           (slice(None, None, 4), "rows missing"),
                                           (slice(1500, None), "record runs from 7.5e-09")])
def test_startup_post_fails_on_a_short_record(tmp_path, keep, message):
    write_starts(tmp_path, STARTS)
    columns = {name: values[keep] for name, values in latched_record().items()}
    write_wrdata(tmp_path / "start_vcp0_code31.txt", columns)
    done = run_post("benches.startup", tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert "never reached full swing" not in done.stdout


def test_startup_post_matches_the_transients_of_its_deck():
    deck = (Path(__file__).parents[1] / "benches" / "startup.sp").read_text()
    scale = {"n": 1e-9, "p": 1e-12}
    transients = {tuple(float(word[:-1]) * scale[word[-1]] for word in words)
                  for words in re.findall(r"(?m)^tran\s+\S+\s+(\S+)\s+0\s+(\S+)$", deck)}
    assert len(transients) == 1
    assert transients.pop() == pytest.approx((startup.RUN_ENDS, startup.LONGEST_STEP))


# en from restart.sp's short windows: rises at 1, 11 and 34 ns, falls at 9 and 24 ns
RESTART_EN = [(0, 0), (1e-9, 0), (1.1e-9, 1.2), (9e-9, 1.2), (9.1e-9, 0), (11e-9, 0), (11.1e-9, 1.2), (24e-9, 1.2),
              (24.1e-9, 0), (34e-9, 0), (34.1e-9, 1.2), (47e-9, 1.2)]


def restart_record(taus, vbn_at_rises, stop=47e-9, rises=None):
    # the ring restarts from zero at each of the last two rises with envelope 1 - exp(-t / tau), and stops at
    # each fall
    time = np.arange(0, stop + 1e-15, 5e-12)
    knots, levels = zip(*RESTART_EN)
    en = np.interp(time, knots, levels)
    half = np.zeros(time.size)
    vbn = np.full(time.size, 0.4)
    starts = rises or [11e-9, 34e-9]
    for start, end, tau, level in zip(starts, (24e-9, stop), taus, vbn_at_rises):
        running = time - start
        after = (running >= 0) & (time < end)
        half[after] = 0.2 * (1 - np.exp(-running[after] / tau)) * np.sin(2 * math.pi * 1.25e9 * running[after])
        vbn[(time > start - 1e-9) & (time <= start + 1e-9)] = level
    return {"time": time, "v(xdut.p4)": 0.8 + half, "v(xdut.n4)": 0.8 - half, "v(enx)": en,
            "v(xdut.en_on)": en, "v(xdut.vbn)": vbn}


@pytest.mark.parametrize("taus", [(1.5e-9, 0.8e-9), (0.8e-9, 1.5e-9)])
def test_restart_post_reads_each_rise(tmp_path, taus):
    write_wrdata(tmp_path / "restart.txt", restart_record(taus, (0.36, 0.38)))
    done = run_post("benches.restart", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    # counted from the start of each en edge, 50 ps ahead of its half-swing point
    low2, low10 = (tau * math.log(10) * 1e9 + 0.05 for tau in taus)
    assert figures["t_full_swing_low2_ns"] == pytest.approx(low2, abs=0.2)
    assert figures["t_full_swing_low10_ns"] == pytest.approx(low10, abs=0.2)
    assert figures["t_full_swing_ns"] == pytest.approx(max(low2, low10), abs=0.2)
    assert figures["vbn_at_rise_low2_pct"] == pytest.approx(-10, rel=1e-6)
    assert figures["vbn_at_rise_low10_pct"] == pytest.approx(-5, rel=1e-6)


def test_restart_post_leaves_out_the_worst_where_a_case_stays_still(tmp_path):
    write_wrdata(tmp_path / "restart.txt", restart_record((0.8e-9,), (0.36, 0.38), rises=[11e-9]))
    done = run_post("benches.restart", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "t_full_swing_low2_ns =" in done.stdout
    assert "t_full_swing_low10_ns" not in done.stdout and "t_full_swing_ns" not in done.stdout
    assert "rise at 34 ns never reached full swing" in done.stdout


@pytest.mark.parametrize("stop, message", [(40e-9, "record runs from 0 to"), (50e-9, "not at one of the deck's runs")])
def test_restart_post_fails_on_a_record_of_another_length(tmp_path, stop, message):
    write_wrdata(tmp_path / "restart.txt", restart_record((0.8e-9, 0.8e-9), (0.36, 0.38), stop=stop))
    done = run_post("benches.restart", tmp_path)
    assert done.returncode != 0
    assert message in done.stderr


def test_restart_post_fails_without_the_second_fall(tmp_path):
    columns = restart_record((0.8e-9, 0.8e-9), (0.36, 0.38))
    columns["v(enx)"] = np.where(columns["time"] > 20e-9, 1.2, columns["v(enx)"])
    write_wrdata(tmp_path / "restart.txt", columns)
    done = run_post("benches.restart", tmp_path)
    assert done.returncode != 0
    assert "en rises 2 and falls 1 times" in done.stderr
