# Cell stretched 5 nm at its right edge
# source: egret_inv_x1
# expect: width
#
# The prBoundary grows from 1.440 um (3 sites) to 1.445 um. The rails, taps,
# pSD bands and NWell that reach the right edge grow with it, so they still
# meet the template and only the width is off.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import stretch_right

stretch_right(input, output, 0.005)
