cell = "egret_c2_x1"
kit = "ihp-sg13g2"
description = "the recipe of egret_c2_x1 over a schematic that is an AND gate"
kind = "c-element"

[pins]
A = { direction = "input", use = "signal" }
B = { direction = "input", use = "signal" }
Q = { direction = "output", use = "signal" }
VDD = { direction = "inout", use = "power" }
VSS = { direction = "inout", use = "ground" }
