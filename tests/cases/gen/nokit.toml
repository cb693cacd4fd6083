cell = "egret_inv_x1"
kit = "nokit"
description = "inverter recipe for a kit that is not on this machine"
schematic = "../../../cells/egret_inv_x1.spice"

[pins]
A = { direction = "input", use = "signal" }
Y = { direction = "output", use = "signal" }
VDD = { direction = "inout", use = "power" }
VSS = { direction = "inout", use = "ground" }

