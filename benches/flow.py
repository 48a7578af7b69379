import os
import re
import subprocess
import sys
from pathlib import Path

from benches import session

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
CORNER_ITEMS = ("endpoints", "electrical_violations", "setup_slack_ns", "hold_slack_ns")
ROUTE_ITEMS = ("drc_violations", "antenna_violations")
NUMBER = r"-?\d+(?:\.\d+)?"


class FlowError(RuntimeError):
    pass


def run_flow(folder):
    # two threads, so that the run keeps to its share of the machine
    env = dict(os.environ, NUM_CORES="2")
    run = subprocess.run(["bash", str(SCRIPT), str(folder)], cwd=ROOT, env=env, stdout=subprocess.PIPE, text=True)
    (folder / "run.out").write_text(run.stdout)
    if run.returncode != 0:
        raise FlowError(f"flow/run.sh ended with status {run.returncode}, see {folder}")
    return run.stdout


def parse(text):
    """Per-corner items and route counts, from every line that flow/run.sh prints."""
    corners = {corner: {} for corner in CORNERS}
    route = {}
    for line in text.splitlines():
        corner_match = re.fullmatch(rf"(\w+) (\w+) = ({NUMBER})", line)
        route_match = re.fullmatch(r"(\w+) = (\d+)", line)
        if corner_match and corner_match[1] in corners and corner_match[2] in CORNER_ITEMS:
            corners[corner_match[1]][corner_match[2]] = float(corner_match[3])
        elif route_match and route_match[1] in ROUTE_ITEMS:
            route[route_match[1]] = int(route_match[2])
        else:
            raise FlowError(f"unparsed line from flow/run.sh: {line!r}")

    for corner, items in corners.items():
        missing = [item for item in CORNER_ITEMS if item not in items]
        if missing:
            raise FlowError(f"no {', '.join(missing)} at the {corner} corner")
    missing = [item for item in ROUTE_ITEMS if item not in route]
    if missing:
        raise FlowError(f"no {', '.join(missing)} from the routed result")
    return corners, route


def main():
    folder = session.work_folder("flow")
    corners, route = parse(run_flow(folder))

    for corner, items in corners.items():
        print(f"{corner}: setup slack {items['setup_slack_ns']:.3f} ns, hold slack {items['hold_slack_ns']:.3f} ns, "
              f"{items['endpoints']:.0f} endpoints, {items['electrical_violations']:.0f} slew, capacitance "
              f"or fanout violations")
    print(f"route: {route['drc_violations']} detailed route DRC violations, "
          f"{route['antenna_violations']} nets with antenna violations")

    print(f"setup_slack_ns = {min(items['setup_slack_ns'] for items in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(items['hold_slack_ns'] for items in corners.values()):.4f}")
    print(f"route_violations = {route['drc_violations'] + route['antenna_violations']}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
