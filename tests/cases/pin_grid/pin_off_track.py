# Metal1 pin moved 0.05 um off its track
# source: egret_inv_x1
# expect: metal1_no_access
# offset: 0.050
#
# Pin A (Metal1 pin layer, merged) is a column x 0.360 to 0.570 from y 1.080
# up to 1.835, widened to x 0.585 from y 1.535 by the gate contact, with a
# foot x 0.335 to 0.595 at y 1.000 to 1.160. An upright Via1 needs 0.19 + 2 x
# 0.01 = 0.21 um of Metal1 across and 0.19 + 2 x 0.05 = 0.29 um along. The
# 0.29 um never fits across (the foot is 0.16 um high), so the legal via
# centres lie at x 0.360 + 0.105 = 0.465 to 0.585 - 0.105 = 0.480 in the top
# part, and the track at x = 0.480 is the right end of that range.
# Moved left by 0.05 um the range is 0.415 to 0.430, so the nearest track
# (0.480) is 0.480 - 0.430 = 0.050 away. Moved right by 0.05 um it would be
# 0.515 to 0.530, only 0.035 from the same track.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import move_pin

move_pin(input, output, "A", -0.05)
