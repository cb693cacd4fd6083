cell = "aoi22"
kit = "ihp-sg13g2"
description = "and-or-invert 2-2 at the device sizes of sg13g2_a22oi_1, a generator test input and no library cell"

[pins]
A1 = { direction = "input", use = "signal" }
A2 = { direction = "input", use = "signal" }
B1 = { direction = "input", use = "signal" }
B2 = { direction = "input", use = "signal" }
Y = { direction = "output", use = "signal", function = "!(A1&A2 | B1&B2)" }
VDD = { direction = "inout", use = "power" }
VSS = { direction = "inout", use = "ground" }
