# PMOS-row pSD 5 nm short of the template past the left edge
# source: egret_inv_x1
# expect: clean
#
# The pSD band (y 1.76 to 3.60 um) starts at x = -0.065 um, inside the
# template's 0.070 um, as sg13g2_buf_1 draws it.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import PSD, move_edges

move_edges(input, output, [PSD], ["left"], 0.005, span=(1.76, 3.60))
