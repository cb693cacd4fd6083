# nSD 5 nm inside the edge clearance
# source: egret_inv_x1
# expect: edge_clearance
#
# An nSD box over the NMOS row (y 0.30 to 1.40 um) reaches x = 0.150 um, 5 nm
# inside half of pSD.b (0.31 / 2 = 0.155 um), and ends 0.155 um from the right
# edge.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import NSD, add_box

add_box(input, output, NSD, (0.150, 0.30, 1.285, 1.40))
