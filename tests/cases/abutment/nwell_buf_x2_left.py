# NWell of egret_buf_x2 pushed 0.121 um out at the left edge
# source: egret_buf_x2
# expect: nwell
#
# One of three layout edits that an earlier version of the deck missed. The
# NWell starts 0.361 um past the left edge (x = -0.361 um), 0.121 um beyond the
# template.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import NWELL, move_edges

move_edges(input, output, [NWELL], ["left"], -0.121)
