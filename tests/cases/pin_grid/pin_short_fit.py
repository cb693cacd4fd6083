# Metal1 pin cut 5 nm short of one Via1 with its enclosure
# source: egret_inv_x1
# expect: metal1_no_access
#
# The pin shapes of A are replaced by one rectangle x 0.375 to 0.580 and 0.29 um
# high at the lower channel level, 5 nm narrower than a Via1 with its enclosure
# (0.21 by 0.29 um). No Via1 fits in either orientation, so the deck reports
# offset none.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import replace_pin

replace_pin(input, output, "A", 0.205, 0.29, (0.4775, 1.44))
