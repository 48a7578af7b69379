"""Writes the symbols of the hand-drawn leaf schematics."""
import os

from sheet import symbol

HERE = os.path.dirname(os.path.abspath(__file__))

symbol(os.path.join(HERE, 'buffer_load.sym'), [('inp', 'in'), ('inn', 'in'), ('vdd', 'inout'), ('vss', 'inout')])
