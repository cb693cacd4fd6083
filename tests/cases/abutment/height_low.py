# Boundary 5 nm below y = 0
# source: egret_inv_x1
# expect: height
#
# The bottom of the prBoundary moves from y = 0 to -0.005 um while its top stays
# at the row height (3.78 um), so only the start at y = 0 is off.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import BOUNDARY, move_edges

move_edges(input, output, [BOUNDARY], ["bottom"], -0.005)
