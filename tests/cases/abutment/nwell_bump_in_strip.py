# NWell bump 5 nm into the compared strip
# source: egret_inv_x1
# expect: nwell
#
# An NWell box from x = 0.235 to 1.200 um, y = 1.700 to 1.750 um, hangs below
# the template band. Its left end is 0.235 um from the left edge, 5 nm inside
# the 0.240 um strip in which the NWell must equal the template.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import NWELL, add_box

add_box(input, output, NWELL, (0.235, 1.70, 1.20, 1.75))
