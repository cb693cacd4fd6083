# nSD at the edge clearance
# source: egret_inv_x1
# expect: clean
#
# The nSD box of nsd_in_clearance.py starts at x = 0.155 um, exactly half of
# pSD.b from the left edge, as it ends at the right.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import NSD, add_box

add_box(input, output, NSD, (0.155, 0.30, 1.285, 1.40))
