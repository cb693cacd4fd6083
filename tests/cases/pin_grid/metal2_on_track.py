# Metal2 pin strap added on a track
# source: egret_inv_x1
# expect: clean
#
# A labelled Metal2 pin, 0.20 um wide (M2.a) from y 0.43 to 3.35 um (the bias
# pin band), is centred on the track at x = 0.96.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import add_metal2_pin

add_metal2_pin(input, output, "VBIAS", 0.96, 0.20, 0.43, 3.35)
