# Cell stretched by one site at its right edge
# source: egret_inv_x1
# expect: clean
#
# The same stretch as width_stretched.py, by 0.48 um, so the cell is exactly
# 4 sites (1.92 um) wide and the rails, pSD bands and NWell follow the new edge.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import stretch_right

stretch_right(input, output, 0.48)
