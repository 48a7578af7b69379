import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

XSCHEM = Path(__file__).parents[1] / "xschem"
GENERATORS = sorted(path.stem for path in XSCHEM.glob("*.py") if path.stem not in ("sheet", "units"))


def generate(folder, generator, *sizes):
    for script in XSCHEM.glob("*.py"):
        shutil.copy(script, folder)
    done = subprocess.run([sys.executable, folder / f"{generator}.py", *sizes], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def device(sheet, name):
    line = re.search(rf"(?m)^C .*\{{name={name} (.*)\}}$", sheet.read_text())[1]
    return dict(word.split("=") for word in line.split())


@pytest.mark.parametrize("generator", GENERATORS)
def test_committed_sheets_are_what_their_generator_writes(tmp_path, generator):
    generate(tmp_path, generator)
    written = sorted(tmp_path.glob("*.sch")) + sorted(tmp_path.glob("*.sym"))
    assert written
    for path in written:
        assert path.read_text() == (XSCHEM / path.name).read_text(), path.name


def test_tail_unit_override_reaches_balance_and_buffer(tmp_path):
    # 3.57 um is 2.3 um scaled by the root of 1.61 and of the 3 um unit's gate area; the base has one square a base unit
    for generator in ("delay_cell", "trim_gates", "output_buffer"):
        generate(tmp_path, generator, "wt=3")
    assert device(tmp_path / "delay_cell.sch", "t2").items() >= {"w": "12u", "l": "0.3u", "ng": "4"}.items()
    assert device(tmp_path / "trim_gates.sch", "cbal0").items() >= {"w": "3.57u", "l": "3.57u", "m": "1"}.items()
    assert device(tmp_path / "trim_gates.sch", "cbalb").items() >= {"w": "3.57u", "l": "3.57u", "m": "24"}.items()
    assert device(tmp_path / "output_buffer.sch", "tail").items() >= {"w": "9u", "l": "0.3u", "ng": "6"}.items()


def test_unknown_size_is_refused(tmp_path):
    for script in XSCHEM.glob("*.py"):
        shutil.copy(script, tmp_path)
    done = subprocess.run([sys.executable, tmp_path / "trim_gates.py", "wl=0.4"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "unknown size wl" in done.stderr
