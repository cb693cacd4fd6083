# Metal2 pin strap added 5 nm off a track
# source: egret_inv_x1
# expect: metal2_off_track
# offset: 0.005
#
# The strap of metal2_on_track.py, centred at x = 0.96 + 0.005 = 0.965 um, so
# its centre line is 0.005 um from the track at x = 0.96.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import add_metal2_pin

add_metal2_pin(input, output, "VBIAS", 0.96 + 0.005, 0.20, 0.43, 3.35)
