# Metal1 pin moved 0.05 um off its track
# source: egret_inv_x1
# expect: metal1_no_access
# offset: 0.050
#
# Pin A (Metal1 pin layer, merged) is one rectangle x 0.375 to 0.715, y 1.29 to
# 1.59: the track node at x = 0.48 and the gate contact beside it. An upright
# Via1 needs 0.19 + 2 x 0.01 = 0.21 um of Metal1 across and 0.19 + 2 x 0.05 =
# 0.29 um along, so its legal centres lie at x 0.375 + 0.105 = 0.480 to 0.715 -
# 0.105 = 0.610. Turned, it needs 0.29 across, so its centres lie at x 0.520 to
# 0.570. The track at x = 0.480 is the left end of the upright range.
# Moved right by 0.05 um the upright range is 0.530 to 0.660, so the nearest
# track (0.480) is 0.530 - 0.480 = 0.050 away.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import move_pin

move_pin(input, output, "A", 0.05)
