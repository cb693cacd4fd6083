cell = "egret_inv_x9"
kit = "ihp-sg13g2"
description = "inverter recipe whose schematic does not exist"

[pins]
A = { direction = "input", use = "signal" }
Y = { direction = "output", use = "signal" }
VDD = { direction = "inout", use = "power" }
VSS = { direction = "inout", use = "ground" }

