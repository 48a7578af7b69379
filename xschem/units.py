"""Unit sizes in um that several generated cells share."""
import sys

# the ring's tail unit, which the balance capacitors and the output buffer's tail follow
TAIL_WIDTH = 4.0
TAIL_LENGTH = 0.3

# Units of the trim that are always on. With 24, the first unit's step stays under 4% and the window of 31
# more units still spans the corners. The Python model reads this count too.
BASE_UNITS = 24


def tail_unit(arguments):
    """(width, length) of the tail unit, with the overrides wt=... and lt=... that delay_cell.py takes too."""
    given = dict(wt=TAIL_WIDTH, lt=TAIL_LENGTH)
    for argument in arguments:
        key, value = argument.split('=')
        if key not in given:
            sys.exit(f'unknown size {key}')
        given[key] = float(value)
    return given['wt'], given['lt']
