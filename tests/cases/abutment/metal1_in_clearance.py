# Metal1 stretched 5 nm into the edge clearance
# source: egret_inv_x1
# expect: edge_clearance
#
# The Metal1 shape nearest the left edge outside the rail bands is stretched
# to x = 0.085 um, 5 nm inside half of M1.b (0.18 / 2 = 0.090 um).

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import stretch_metal1_left

stretch_metal1_left(input, output, 0.085)
