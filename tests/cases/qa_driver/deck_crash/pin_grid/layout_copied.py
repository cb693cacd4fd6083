# Case script that copies its layout unchanged
# source: egret_inv_x1
# expect: clean

import shutil

shutil.copyfile(input, output)
print(f"copied {input} to {output}")
