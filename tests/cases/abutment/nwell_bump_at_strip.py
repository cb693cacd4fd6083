# NWell bump ending at the compared strip
# source: egret_inv_x1
# expect: clean
#
# The bump of nwell_bump_in_strip.py starts at x = 0.240 um, exactly where the
# strip ends, and leaves the right strip (x from 1.200 um) alone. Inside the
# cell the deck does not compare the NWell.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import NWELL, add_box

add_box(input, output, NWELL, (0.24, 1.70, 1.20, 1.75))
