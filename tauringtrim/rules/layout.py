import argparse
import sys
from pathlib import Path

import klayout.db as db


class RuleInputError(ValueError):
    """A layout that a rule script can't judge."""


def load(path, top):
    path = Path(path)
    if not path.is_file():
        raise RuleInputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleInputError(f"{path}: unreadable ({error})") from None
    if not layout.has_cell(top):
        raise RuleInputError(f"{path}: no cell named {top}")
    return layout, layout.cell(top)


def shapes(layout, cell, layer):
    """Flat, merged region of one (layer, datatype) below cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def microns(layout, value):
    return int(round(value / layout.dbu))


def run(check, description):
    """Command line of a rule script: 0 when the rule holds, 1 when broken, 2 when it can't judge."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("top")
    arguments = parser.parse_args()
    try:
        layout, cell = load(arguments.gds, arguments.top)
        broken = check(layout, cell)
    except RuleInputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 1 if broken else 0
