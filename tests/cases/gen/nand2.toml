cell = "nand2"
kit = "ihp-sg13g2"
description = "2-input NAND at the device sizes of sg13g2_nand2_1, a generator test input and no library cell"

[pins]
A = { direction = "input", use = "signal" }
B = { direction = "input", use = "signal" }
Y = { direction = "output", use = "signal", function = "!(A&B)" }
VDD = { direction = "inout", use = "power" }
VSS = { direction = "inout", use = "ground" }
