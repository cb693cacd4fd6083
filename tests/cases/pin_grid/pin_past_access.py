# Metal1 pin moved 5 nm past its last access point
# source: egret_inv_x1
# expect: metal1_no_access
# offset: 0.005
#
# The legal Via1 centres of pin A span x 0.465 to 0.480 in the top part of the
# pin, so a shift to the right keeps the track at x = 0.480 up to 0.015 um.
# At 0.020 um the range is 0.485 to 0.500, and the deck reports offset 0.005.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import move_pin

move_pin(input, output, "A", 0.02)
