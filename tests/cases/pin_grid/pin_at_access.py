# Metal1 pin moved onto the Metal2 track one pitch to the left
# source: egret_inv_x1
# expect: clean
#
# Pin A (Metal1 pin layer, merged) holds a Via1 landing x 0.335 to 0.625, y 1.445 to
# 1.655, centred on the track at x = 0.48, and elsewhere is 0.16 um wide. A turned Via1
# needs 0.19 + 2 x 0.05 = 0.29 um of Metal1 along x and 0.19 + 2 x 0.01 = 0.21 um across,
# so the landing holds it only with its centre at x = 0.480; an upright one, 0.21 by
# 0.29 um, fits nowhere. Moved left by 0.48 um, one track pitch, the landing is centred on
# the track at x = 0, so this must pass.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import move_pin

move_pin(input, output, "A", -0.48)
