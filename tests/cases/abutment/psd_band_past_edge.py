# PMOS-row pSD 5 nm further past the left edge
# source: egret_inv_x1
# expect: edge_clearance
#
# The pSD band (y 1.76 to 3.60 um) starts at x = -0.075 um, 5 nm beyond the
# 0.070 um that the template allows. The extra 5 nm lies within half of pSD.b
# (0.31 / 2 = 0.155 um) of the edge.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import PSD, move_edges

move_edges(input, output, [PSD], ["left"], -0.005, span=(1.76, 3.60))
