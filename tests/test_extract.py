import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests/cases/extract"


def extract(tmp_path, magic_text=None):
    magic = CASES / "magic.spice"
    if magic_text is not None:
        magic = tmp_path / "magic.spice"
        magic.write_text(magic_text)
    output = tmp_path / "ring_core.spice"
    result = subprocess.run([sys.executable, "layout/extract.py", str(magic), str(output), str(CASES / "schematic.spice")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result, output


def devices(output):
    return [line.split() for line in output.read_text().splitlines() if line.startswith("X")]


def test_fingers_merge_with_their_drawn_junctions(tmp_path):
    magic = (CASES / "magic.spice").read_text().replace("C3 x1_a vdd 0.1f\n", "")
    result, output = extract(tmp_path, magic)
    assert result.returncode == 0, result.stderr
    merged = devices(output)
    assert len(merged) == 4
    load = next(words for words in merged if words[2] == "in" and "l=0.25u" in words)
    assert "m=2" in load
    size = dict(word.split("=") for word in load if "=" in word)
    at = {load[1]: (size["ad"], size["pd"]), load[3]: (size["as"], size["ps"])}
    # X1 is drawn with drain and source the other way round, so its areas follow their nets into the mean
    assert at == {"mid": ("6.5e-14", "8e-07"), "vdd": ("4.5e-14", "5.5e-07")}

def test_dummies_are_left_out_and_capacitors_summed(tmp_path):
    magic = (CASES / "magic.spice").read_text().replace("C3 x1_a vdd 0.1f\n", "")
    result, output = extract(tmp_path, magic)
    assert result.returncode == 0, result.stderr
    assert not [words for words in devices(output) if len(set(words[1:5])) == 1]
    capacitors = [line.split() for line in output.read_text().splitlines() if line.startswith("C")]
    assert ["mid", "vdd", "3e-15"] in [words[1:] for words in capacitors]
    assert "1 dummies left out" in result.stdout


def test_a_net_outside_the_schematic_fails(tmp_path):
    result, output = extract(tmp_path)
    assert result.returncode == 1
    assert "x1_a" in result.stderr and not output.exists()


def test_an_unread_element_fails(tmp_path):
    magic = (CASES / "magic.spice").read_text().replace("C3 x1_a vdd 0.1f", "R0 in out 10")
    result, output = extract(tmp_path, magic)
    assert result.returncode == 1
    assert "cannot take" in result.stderr


def test_an_empty_netlist_fails(tmp_path):
    result, output = extract(tmp_path, "")
    assert result.returncode == 1

