# Metal2 pin strap added 0.05 um off a track
# source: egret_inv_x1
# expect: metal2_off_track
# offset: 0.050
#
# A labelled Metal2 pin, 0.20 um wide (M2.a) from y 0.43 to 3.35 um (the bias
# pin band), is centred at x = 0.96 + 0.05 = 1.01, so its centre line is
# 0.050 um from the track at x = 0.96.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import add_metal2_pin

add_metal2_pin(input, output, "VBIAS", 0.96 + 0.05, 0.20, 0.43, 3.35)
