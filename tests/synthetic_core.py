import sys

import klayout.db as db

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)

ROWS = 8
COLUMNS = 40
PITCH = 1.5
ROW_HEIGHT = 6.0
WIDTH = COLUMNS * PITCH


def synthetic_core(path, top="ring_core"):
    """Rows of NMOS and PMOS (ROWS * COLUMNS transistors) with ties, rails and wide straps that pass both rules."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    for row in range(ROWS):
        base = row * ROW_HEIGHT
        pmos = row % 2 == 1
        if pmos:
            box(NWELL, -1, base - 0.5, WIDTH + 1, base + ROW_HEIGHT - 0.5)

        # tie strip under a 1 um rail, and a signal line beside the rail
        box(ACTIV, 0, base, WIDTH, base + 0.6)
        if not pmos:
            box(PSD, -0.1, base - 0.1, WIDTH + 0.1, base + 0.7)
        for column in range(COLUMNS):
            box(CONT, column * PITCH + 0.2, base + 0.2, column * PITCH + 0.36, base + 0.36)
        box(METAL1, 0, base - 0.2, WIDTH, base + 0.8)
        box(METAL1, 0, base + 1.05, WIDTH, base + 1.25)

        # transistors
        for column in range(COLUMNS):
            left = column * PITCH
            box(ACTIV, left, base + 2.0, left + 1.0, base + 4.0)
            if pmos:
                box(PSD, left - 0.1, base + 1.9, left + 1.1, base + 4.1)
            box(GATPOLY, left + 0.43, base + 1.8, left + 0.56, base + 4.2)
            box(METAL1, left + 0.1, base + 1.6, left + 0.3, base + 4.4)

    height = ROWS * ROW_HEIGHT

    # vertical Metal2 straps, each with a narrow line 0.3 um away
    for strap in range(0, COLUMNS, 4):
        left = strap * PITCH
        box(METAL2, left, 0, left + 0.5, height)
        box(METAL2, left + 0.8, 0, left + 1.0, height)

    # a 12 um Metal3 bus, Metal4 and Metal5 pairs, and two TopMetal2 straps along the rows
    box(METAL3, 0, 0, 12, height)
    box(METAL3, 12.65, 0, 14, height)
    box(METAL4, 20, 0, 20.5, height)
    box(METAL4, 20.8, 0, 21.0, height)
    box(METAL5, 30, 0, 31, height)
    box(METAL5, 31.35, 0, 31.6, height)
    box(TOPMETAL2, 0, 0, WIDTH, 6)
    box(TOPMETAL2, 0, 11.5, WIDTH, 17.5)

    layout.write(str(path))
    return path


if __name__ == "__main__":
    synthetic_core(sys.argv[1])
