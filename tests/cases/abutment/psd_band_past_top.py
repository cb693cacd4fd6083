# PMOS-row pSD 5 nm above its band
# source: egret_inv_x1
# expect: edge_clearance
#
# The top of the pSD band moves from y = 3.600 to 3.605 um. At each side edge
# the strip from 3.600 to 3.605 um lies outside the template band, so the deck
# flags it at both edges.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import PSD, move_edges

move_edges(input, output, [PSD], ["top"], 0.005, span=(1.76, 3.60))
