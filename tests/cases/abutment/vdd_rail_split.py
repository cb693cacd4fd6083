# VDD rail cut into two boxes that meet
# source: egret_inv_x1
# expect: clean
#
# The cut of vdd_rail_gap.py with no gap, so the two boxes still cover the
# whole rail band.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import METAL1, split_box

split_box(input, output, METAL1, (3.56, 4.00), 0.72, 0.0)
