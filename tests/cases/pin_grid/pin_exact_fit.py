# Metal1 pin cut to exactly one Via1 with its enclosure
# source: egret_inv_x1
# expect: clean
#
# The pin shapes of A are replaced by one rectangle 0.19 + 2 x 0.01 = 0.21 um
# wide and 0.19 + 2 x 0.05 = 0.29 um high, centred on the track at x = 0.48 at
# the lower channel level (y = 1.44). The only legal Via1 centre is the
# rectangle's centre, on the track.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import replace_pin

replace_pin(input, output, "A", 0.21, 0.29, (0.48, 1.44))
