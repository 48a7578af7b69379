import sys
from dataclasses import dataclass

import klayout.db as db

from tauringtrim.rules.layout import RuleInputError, microns, run, shapes

# Own check of the wide-line spacing rules M1.e, M1.f, Mn.e, Mn.f (Metal2 to Metal5) and TM2.bR, derived as in
# the kit's KLayout DRC deck. The wide part of a line is what survives shrinking and regrowing by half
# the width, and a space counts when the facing edges project onto each other over more than the run.
# Only the drawing datatypes are read (fill and pins are not), TopMetal1 is not checked, and TopMetal2
# inside IND is not taken as a wide line. Spaces are measured between edges with no shielding, so a notch
# inside one polygon counts too, and a violation is one merged marker between the facing edges.

REACH_UM = 1.0


@dataclass(frozen=True)
class Rule:
    name: str
    layer: tuple
    space: float
    width: float
    run: float


RULES = [
    Rule("M1.e", (8, 0), 0.22, 0.3, 1.0),
    Rule("M1.f", (8, 0), 0.6, 10.0, 10.0),
    *[rule for number, layer in [(2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))]
      for rule in (Rule(f"M{number}.e", layer, 0.24, 0.39, 1.0),
                   Rule(f"M{number}.f", layer, 0.6, 10.0, 10.0))],
    Rule("TM2.bR", (134, 0), 5.0, 5.0, 50.0),
]
LAYER_NAMES = {(8, 0): "metal1", (10, 0): "metal2", (30, 0): "metal3", (50, 0): "metal4",
               (67, 0): "metal5", (134, 0): "topmetal2"}
IND = (27, 0)


def spaces(layout, metal, inductor, rule):
    """Edge pairs beside the rule's wide lines, out to REACH_UM past its space."""
    lines = metal - inductor if rule.name == "TM2.bR" else metal
    half = microns(layout, rule.width / 2)
    wide = lines.sized(-half).sized(half)
    return metal.separation_check(wide, microns(layout, rule.space + REACH_UM),
                                  min_projection=microns(layout, rule.run) + 1, shielded=False)


def check(layout, cell):
    metals = {layer: shapes(layout, cell, layer) for layer in LAYER_NAMES}
    if all(metal.is_empty() for metal in metals.values()):
        raise RuleInputError(f"{cell.name}: no shapes on Metal1 to Metal5 or TopMetal2")

    # margin per layer, capped at the reach when nothing is nearer
    margins = dict.fromkeys(LAYER_NAMES.values(), REACH_UM)
    violations = []
    inductor = shapes(layout, cell, IND)
    for rule in RULES:
        layer = LAYER_NAMES[rule.layer]
        space = microns(layout, rule.space)
        markers = db.Region()
        for pair in spaces(layout, metals[rule.layer], inductor, rule).each():
            margins[layer] = min(margins[layer], (pair.distance() - space) * layout.dbu)
            if pair.distance() < space:
                markers.insert(pair.polygon(0))
        for marker in markers.merged().each():
            violations.append((rule, marker.bbox().to_dtype(layout.dbu)))

    for layer, margin in margins.items():
        print(f"{layer}_wide_margin_um = {margin:.3f}")
    print(f"wide_space_margin_um = {min(margins.values()):.3f}")
    print(f"wide_space_violations = {len(violations)}")
    for rule, box in violations:
        print(f"{rule.name}: space under {rule.space} um at {box}", file=sys.stderr)
    return bool(violations)


if __name__ == "__main__":
    sys.exit(run(check, "Wide-line spacing: least margin beside a wide line on each metal"))
