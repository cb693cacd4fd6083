# nSD drawn where the template allows pSD
# source: egret_inv_x1
# expect: edge_clearance
#
# An nSD box takes the place of the PMOS-row pSD band at the left edge
# (x = -0.070 to 0.300 um, y 1.76 to 3.60 um). The template cell draws no
# nSD, so no nSD band is exempt and the deck flags it.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import NSD, add_box

add_box(input, output, NSD, (-0.07, 1.76, 0.30, 3.60))
