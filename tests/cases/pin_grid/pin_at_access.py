# Metal1 pin moved to its last access point
# source: egret_inv_x1
# expect: clean
#
# The legal Via1 centres of pin A span x 0.465 to 0.480 in the top part of the
# pin. Moved right by 0.015 um, the column x 0.375 to 0.585 is exactly the
# Via1 plus its enclosure centred on the track at x = 0.480, which must pass.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import move_pin

move_pin(input, output, "A", 0.015)
