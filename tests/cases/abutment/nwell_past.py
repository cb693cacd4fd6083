# NWell 5 nm past the template at the right edge
# source: egret_inv_x1
# expect: nwell
#
# The NWell ends 0.245 um past the right edge instead of the template's
# 0.240 um (x = 1.680 to 1.685 um).

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import NWELL, move_edges

move_edges(input, output, [NWELL], ["right"], 0.005)
