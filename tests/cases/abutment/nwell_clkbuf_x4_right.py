# NWell of egret_clkbuf_x4 pushed 0.135 um out at the right edge
# source: egret_clkbuf_x4
# expect: nwell
#
# One of three layout edits that an earlier version of the deck missed. The
# NWell ends 0.375 um past the right edge (x = 3.360 + 0.375 = 3.735 um),
# 0.135 um beyond the template.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import NWELL, move_edges

move_edges(input, output, [NWELL], ["right"], 0.135)
