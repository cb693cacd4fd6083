# Case script that stops before writing its layout
# source: egret_inv_x1
# expect: clean

raise RuntimeError("stand-in case script stops here")
