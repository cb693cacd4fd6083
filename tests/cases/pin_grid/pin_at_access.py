# Metal1 pin moved to its last access point
# source: egret_inv_x1
# expect: clean
#
# Pin A (Metal1 pin layer, merged) is one rectangle x 0.375 to 0.715, y 1.29 to
# 1.59: the track node at x = 0.48 and the gate contact beside it. An upright
# Via1 needs 0.19 + 2 x 0.01 = 0.21 um of Metal1 across and 0.19 + 2 x 0.05 =
# 0.29 um along, so its legal centres lie at x 0.375 + 0.105 = 0.480 to 0.715 -
# 0.105 = 0.610. Turned, it needs 0.29 across, so its centres lie at x 0.520 to
# 0.570. The track at x = 0.480 is the left end of the upright range.
# Moved left by 0.130 um the upright range is 0.350 to 0.480, which still ends
# on the track, so this must pass.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import move_pin

move_pin(input, output, "A", -0.13)
