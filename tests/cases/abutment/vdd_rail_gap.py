# VDD rail cut with a 5 nm gap
# source: egret_inv_x1
# expect: vdd_rail
#
# The VDD rail's Metal1 box (y 3.56 to 4.00 um) is cut at x = 0.720 um, leaving
# x = 0.720 to 0.725 um of the rail band uncovered. No other Metal1 crosses
# the band there (the PMOS source strap joins the rail at x 0.335 to 0.595 um).

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import METAL1, split_box

split_box(input, output, METAL1, (3.56, 4.00), 0.72, 0.005)
