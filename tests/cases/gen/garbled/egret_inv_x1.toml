cell = "egret_inv_x1"
kit = "ihp-sg13g2"
description = "inverter with a garbled schematic"

[pins]
A = { direction = "input", use = "signal" }
Y = { direction = "output", use = "signal" }
VDD = { direction = "inout", use = "power" }
VSS = { direction = "inout", use = "ground" }
