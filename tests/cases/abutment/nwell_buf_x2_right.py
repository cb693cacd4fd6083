# NWell of egret_buf_x2 pushed 0.024 um out at the right edge
# source: egret_buf_x2
# expect: nwell
#
# One of three layout edits that an earlier version of the deck missed, because
# it compared the NWell only within 0.24 um of each edge. The NWell ends 0.264 um
# past the right edge (x = 2.640 to 2.664 um), 0.024 um beyond the template.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import NWELL, move_edges

move_edges(input, output, [NWELL], ["right"], 0.024)
