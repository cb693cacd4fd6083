# Metal3 label without a shape
# source: egret_inv_x1
# expect: clean
#
# A label on the Metal3 text layer (30/25) in the middle of the cell. A label
# is no drawn shape, so its layer needs no spacing rule.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout_edit import add_label

add_label(input, output, (30, 25), "VBIAS", (0.72, 1.89))
