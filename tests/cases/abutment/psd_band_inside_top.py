# PMOS-row pSD 5 nm below the top of its band
# source: egret_inv_x1
# expect: clean
#
# The top of the pSD band moves from y = 3.600 to 3.595 um, inside the
# template band.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import PSD, move_edges

move_edges(input, output, [PSD], ["top"], -0.005, span=(1.76, 3.60))
