# Boundary 5 nm taller than the row
# source: egret_inv_x1
# expect: height
#
# The top of the prBoundary moves from y = 3.780 to 3.785 um. Its width and
# side edges are unchanged, so only the height is off.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import BOUNDARY, move_edges

move_edges(input, output, [BOUNDARY], ["top"], 0.005)
