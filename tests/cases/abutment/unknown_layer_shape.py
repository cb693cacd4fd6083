# Metal3 box that the deck has no rule for
# source: egret_inv_x1
# expect: unknown_layer
#
# A 0.20 um square on Metal3 (30/0) in the middle of the cell. The deck knows
# no spacing rule for Metal3, so it cannot judge the shape.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import add_box

add_box(input, output, (30, 0), (0.62, 1.79, 0.82, 1.99))
