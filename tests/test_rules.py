import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from synthetic_core import synthetic_core
from tauringtrim.rules import lu_b, wide_space

ROOT = Path(__file__).parent.parent
KIT_DRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc"

ACTIV, PSD, NWELL = lu_b.ACTIV, lu_b.PSD, lu_b.NWELL
METAL1 = (8, 0)


def write_gds(path, boxes, top="ring_core"):
    """boxes: (layer, datatype), (left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_rule(module, gds, top="ring_core"):
    result = subprocess.run([sys.executable, "-m", f"tauringtrim.rules.{module}", str(gds), top],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result, figures


# the kit's own layers and values

def test_layers_are_the_kits():
    text = (KIT_DRC / "rule_decks/layers_def.drc").read_text()
    kit = {name: (int(layer), int(datatype)) for name, layer, datatype in
           re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.MULTILINE)}
    ours = {"activ_drw": lu_b.ACTIV, "psd_drw": lu_b.PSD, "nsd_block": lu_b.NSD_BLOCK,
            "nwell_drw": lu_b.NWELL, "pwell_block": lu_b.PWELL_BLOCK, "digisub_drw": lu_b.DIGISUB,
            "ind_drw": wide_space.IND}
    for layer, name in wide_space.LAYER_NAMES.items():
        ours[f"{name}_drw"] = layer
    assert {name: kit.get(name) for name in ours} == ours


def test_values_are_the_kits():
    kit = json.loads((KIT_DRC / "rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    assert kit["LU_b"] == lu_b.LIMIT_UM
    for rule in wide_space.RULES:
        key = rule.name.replace(".", "_")
        key = key if key.startswith(("M1", "TM2")) else "Mn" + key[2:]
        assert (kit[key], kit[f"{key}_w"], kit[f"{key}_cr"]) == (rule.space, rule.width, rule.run)


# LU.b

def lu_b_layout(path, tie_at, extra=()):
    """N+ area from x = 0 to 2 um, a tie whose near edge is tie_at um from its far end."""
    boxes = [(ACTIV, (0, 0, 2, 1)),
             (ACTIV, (tie_at, 0, tie_at + 1, 1)), (PSD, (tie_at - 0.1, -0.1, tie_at + 1.1, 1.1)),
             *extra]
    return write_gds(path, boxes)


@pytest.mark.parametrize("tie_at", [19.5, 19.99])
def test_lu_b_tie_within_limit_passes(tmp_path, tie_at):
    result, figures = run_rule("lu_b", lu_b_layout(tmp_path / "near.gds", tie_at))
    assert result.returncode == 0, result.stderr
    assert figures["lu_b_max_distance_um"] == pytest.approx(tie_at, abs=0.002)
    assert figures["lu_b_violations"] == 0


def test_lu_b_tie_past_limit_fails(tmp_path):
    result, figures = run_rule("lu_b", lu_b_layout(tmp_path / "far.gds", 20.5))
    assert result.returncode == 1
    assert figures["lu_b_max_distance_um"] == pytest.approx(20.5, abs=0.002)
    assert figures["lu_b_violations"] == 1
    assert "LU.b" in result.stderr


def test_lu_b_measures_inside_a_long_area(tmp_path):
    # ties at both ends of a 42 um strip leave its middle 21 um from either
    boxes = [(ACTIV, (0, 0, 42, 1)),
             (ACTIV, (-1, 0, 0, 1)), (PSD, (-1.1, -0.1, 0, 1.1)),
             (ACTIV, (42, 0, 43, 1)), (PSD, (42, -0.1, 43.1, 1.1))]
    result, figures = run_rule("lu_b", write_gds(tmp_path / "strip.gds", boxes))
    assert result.returncode == 1
    assert figures["lu_b_max_distance_um"] == pytest.approx(21.0, abs=0.002)


def test_lu_b_ignores_n_plus_in_a_well(tmp_path):
    well = [(ACTIV, (100, 0, 101, 1)), (NWELL, (99, -1, 102, 2))]
    result, figures = run_rule("lu_b", lu_b_layout(tmp_path / "well.gds", 19.5, well))
    assert result.returncode == 0, result.stderr
    assert figures["lu_b_max_distance_um"] == pytest.approx(19.5, abs=0.002)


def test_lu_b_inside_a_tie_ring(tmp_path):
    # the centre of the N+ area is 19 um from the ring on every side, farther than any of its edges
    sides = [(0, 0, 40, 1), (0, 39, 40, 40), (0, 1, 1, 39), (39, 1, 40, 39)]
    boxes = [(ACTIV, (19, 19, 21, 21)), *[(layer, side) for side in sides for layer in (ACTIV, PSD)]]
    result, figures = run_rule("lu_b", write_gds(tmp_path / "ring.gds", boxes))
    assert result.returncode == 0, result.stderr
    assert figures["lu_b_max_distance_um"] == pytest.approx(19.0, abs=0.002)


def test_lu_b_without_tie_fails(tmp_path):
    result, figures = run_rule("lu_b", write_gds(tmp_path / "untied.gds", [(ACTIV, (0, 0, 2, 1))]))
    assert result.returncode == 1
    assert figures["lu_b_violations"] == 1
    assert "no substrate tie" in result.stderr


# wide-line spacing

def pair_layout(path, rule, gap, run=None, width=None):
    """A wide line and a narrower one beside it, facing over run um at gap um."""
    width = rule.width + 0.01 if width is None else width
    run = rule.run + 0.01 if run is None else run
    length = run + 2 * width
    neighbour = 2.0 if rule.name == "TM2.bR" else 0.2
    boxes = [(rule.layer, (0, 0, width, length)),
             (rule.layer, (width + gap, width, width + gap + neighbour, width + run))]
    return write_gds(path, boxes)


def margin_name(rule):
    return f"{wide_space.LAYER_NAMES[rule.layer]}_wide_margin_um"


@pytest.mark.parametrize("rule", wide_space.RULES, ids=lambda rule: rule.name)
def test_wide_space_under_limit_fails(tmp_path, rule):
    result, figures = run_rule("wide_space", pair_layout(tmp_path / "close.gds", rule, rule.space - 0.01))
    assert result.returncode == 1
    assert figures[margin_name(rule)] == pytest.approx(-0.01, abs=0.0005)
    assert figures["wide_space_violations"] == 1
    assert f"{rule.name}: space under" in result.stderr


@pytest.mark.parametrize("rule", wide_space.RULES, ids=lambda rule: rule.name)
def test_wide_space_just_inside_limit_passes(tmp_path, rule):
    result, figures = run_rule("wide_space", pair_layout(tmp_path / "apart.gds", rule, rule.space + 0.01))
    assert result.returncode == 0, result.stderr
    assert figures[margin_name(rule)] == pytest.approx(0.01, abs=0.0005)
    assert figures["wide_space_violations"] == 0


def test_wide_space_needs_run_above_threshold(tmp_path):
    rule = wide_space.RULES[0]
    gds = pair_layout(tmp_path / "short.gds", rule, rule.space - 0.01, run=rule.run)
    result, figures = run_rule("wide_space", gds)
    assert result.returncode == 0, result.stderr
    assert figures["wide_space_violations"] == 0


def test_wide_space_needs_line_above_width(tmp_path):
    rule = wide_space.RULES[0]
    gds = pair_layout(tmp_path / "narrow.gds", rule, rule.space - 0.01, width=rule.width)
    result, figures = run_rule("wide_space", gds)
    assert result.returncode == 0, result.stderr
    assert figures["metal1_wide_margin_um"] == wide_space.REACH_UM


def test_wide_space_counts_a_notch(tmp_path):
    # two wide arms of one polygon, 0.21 um apart
    boxes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0, 0, 1.21, 0.5)), (METAL1, (0.71, 0, 1.21, 5))]
    result, figures = run_rule("wide_space", write_gds(tmp_path / "notch.gds", boxes))
    assert result.returncode == 1
    assert figures["metal1_wide_margin_um"] == pytest.approx(-0.01, abs=0.0005)
    assert figures["wide_space_violations"] == 1


# layouts that can't be judged

@pytest.mark.parametrize("module", ["lu_b", "wide_space"])
@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "truncated", "no_top", "no_shapes"])
def test_unusable_layout_fails(tmp_path, module, case):
    gds = tmp_path / "ring_core.gds"
    if case == "empty":
        gds.write_bytes(b"")
    elif case == "garbled":
        gds.write_text("not a layout\n")
    elif case == "truncated":
        data = write_gds(gds, [(ACTIV, (0, 0, 1, 1)), (METAL1, (0, 0, 1, 1))]).read_bytes()
        gds.write_bytes(data[:len(data) // 2])
    elif case == "no_top":
        write_gds(gds, [(ACTIV, (0, 0, 1, 1)), (METAL1, (0, 0, 1, 1))], top="other")
    elif case == "no_shapes":
        write_gds(gds, [((235, 4), (0, 0, 1, 1))])
    result, figures = run_rule(module, gds)
    assert result.returncode == 2
    assert result.stderr.startswith("error: ")
    assert not figures


# make rules

def test_make_rules_fails_without_layout(tmp_path):
    result = subprocess.run(["make", "-s", "rules", f"RULES_GDS={tmp_path / 'ring_core.gds'}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert result.stderr.count("no such file") == 2


def test_make_rules_on_synthetic_core(tmp_path):
    # a few hundred transistors with ties, rails and straps
    gds = synthetic_core(tmp_path / "ring_core.gds")
    result = subprocess.run(["make", "-s", "rules", f"RULES_GDS={gds}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    assert figures["lu_b_max_distance_um"] == pytest.approx(3.4, abs=0.002)
    assert figures["wide_space_margin_um"] == pytest.approx(0.03, abs=0.0005)
    assert figures["topmetal2_wide_margin_um"] == pytest.approx(0.5, abs=0.0005)
    assert figures["lu_b_violations"] == figures["wide_space_violations"] == 0
