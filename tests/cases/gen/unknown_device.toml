cell = "egret_inv_x1"
kit = "ihp-sg13g2"
description = "inverter whose recipe folds a device that the schematic lacks"
schematic = "../../../cells/egret_inv_x1.spice"

[pins]
A = { direction = "input", use = "signal" }
Y = { direction = "output", use = "signal" }
VDD = { direction = "inout", use = "power" }
VSS = { direction = "inout", use = "ground" }

[devices.MX]
fingers = 2
