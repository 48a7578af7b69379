"""Writes tauringtrim/model_parameters.json from the model bench at every corner.

    python3 -m tauringtrim.make_parameters [--config signoff/tauringtrim.toml] [--out build/model_parameters]
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

from tauringtrim import model

FIGURE = re.compile(r"^(\w+) = (\S+)$")
NAMES = {"scale_ghz": ("scale", 1e9), "vt_v": ("vt", 1), "slope": ("slope", 1), "self_load": ("self_load", 1),
         "load_exponent": ("load_exponent", 1), "temp_c": ("temp", 1)}


def figures(log):
    """The figures that the model bench printed into its command log."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def corner_parameters(printed):
    missing = [name for name in NAMES if name not in printed]
    if missing:
        raise model.ModelError(f"the model bench printed no {', '.join(missing)}")
    return model.Corner(**{key: printed[name] * factor for name, (key, factor) in NAMES.items()})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/tauringtrim.toml")
    parser.add_argument("--out", default="build/model_parameters")
    args = parser.parse_args()

    command = ["signoff", "sim", args.config, "model", "--corner", ",".join(model.CORNERS), "-j", "5",
               "--out", args.out]
    done = subprocess.run(command, text=True, capture_output=True)
    print(done.stdout, end="")
    corners = {}
    for name in model.CORNERS:
        log = Path(args.out) / "spec" / "model" / name / "command.log"
        if not log.exists():
            sys.exit(f"make_parameters: no model bench log at {log}\n{done.stderr}")
        corners[name] = corner_parameters(figures(log))
    model.write_parameters(corners, source=f"python3 -m tauringtrim.make_parameters (fits of {' '.join(command)})")
    print(f"wrote {model.PARAMETERS}")


if __name__ == "__main__":
    main()
