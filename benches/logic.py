import json
import re
import shutil
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

from benches import session
from tauringtrim import model

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_ctrl.sv"
RESET_TB = ROOT / "tb" / "trim_ctrl_reset_tb.sv"
BENCH_MODULE = "trim_ctrl_bench"


class LogicError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} not found on PATH")
    return path


def reset_test(folder):
    """Unknown outputs counted by the Icarus reset test."""
    image = folder / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                            str(RESET_TB), str(RTL)], capture_output=True, text=True)
    (folder / "reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed on the reset test:\n{build.stderr}")

    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp failed on the reset test:\n{run.stderr}")
    match = re.search(r"^unknown outputs: (\d+) in (\d+) samples$", run.stdout, re.MULTILINE)
    if not match or int(match[2]) == 0:
        raise LogicError(f"no result line from the reset test (see {folder / 'reset_run.log'})")
    return int(match[1])


def search_bench(folder):
    """Result of every cocotb case, with its record."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicError(f"cocotb is not installed: {error}") from error

    tool("iverilog")
    build, results, records = folder / "cocotb", folder / "results.xml", folder / "records.jsonl"
    for path in (results, records):
        path.unlink(missing_ok=True)
    sys.path[:0] = [str(ROOT / "tb"), str(ROOT)]

    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="trim_ctrl", build_dir=build, always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "cocotb_build.log")
        runner.test(test_module=BENCH_MODULE, hdl_toplevel="trim_ctrl", build_dir=build, test_dir=folder,
                    results_xml=str(results), log_file=folder / "cocotb_run.log", seed=1,
                    extra_env={"LOGIC_RECORDS": str(records)})
    except (SystemExit, RuntimeError) as error:
        raise LogicError(f"cocotb run failed ({error}), see {folder}") from error

    try:
        cases = ElementTree.parse(results).getroot().iter("testcase")
        outcome = {case.get("name"): case.find("failure") is None and case.find("error") is None
                   for case in cases}
        lines = [json.loads(line) for line in records.read_text().splitlines()] if records.exists() else []
    except (OSError, ElementTree.ParseError, json.JSONDecodeError) as error:
        raise LogicError(f"cannot read the cocotb results: {error}") from error
    return outcome, {line["case"]: line for line in lines}


def case_line(name, passed, line):
    verdict = "met" if passed else "missed"
    if line is None:
        return f"{name}: no record, {verdict}"
    if line["best_count"] is None:
        found = f"ring stopped, code {line['picked']}"
    else:
        kind = "best" if line["corner"] == name else "expected"
        picked = "unknown" if line["picked"] is None else f"{line['picked']} ({line['picked_count']} counts)"
        found = f"corner {line['corner']}, {kind} code {line['best']} ({line['best_count']} counts), picked {picked}"
    misses = f" ({'; '.join(line['misses'])})" if line["misses"] else ""
    return f"{name}: {found}, fail {line['fail']}, {verdict}{misses}"


def main():
    folder = session.work_folder("logic")
    expected = 3 * len(model.load_parameters()) + 1
    unknown = reset_test(folder)
    outcome, records = search_bench(folder)
    if len(outcome) != expected:
        raise LogicError(f"{len(outcome)} cocotb cases ran, {expected} expected (see {folder / 'cocotb_run.log'})")

    failures = 0
    for test, passed in outcome.items():
        name = test.split("name=")[-1]
        failures += not passed
        print(case_line(name, passed, records.get(name)))
    print(f"failures = {failures}")
    print(f"unknown_after_reset = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, model.ModelError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
