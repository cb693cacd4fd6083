cell = "ndrc4_trial"
kit = "ihp-sg13g2"
description = "MOS-NDR 4-input C-element at trial sizes, a generator test input and no library cell"

[pins]
A = { direction = "input", use = "signal" }
B = { direction = "input", use = "signal" }
C = { direction = "input", use = "signal" }
D = { direction = "input", use = "signal" }
Q = { direction = "output", use = "signal" }
VNMOS = { direction = "input", use = "analog", bias = true }
VINV = { direction = "input", use = "analog", bias = true }
VBIAS = { direction = "input", use = "analog", bias = true }
VDD = { direction = "inout", use = "power" }
VSS = { direction = "inout", use = "ground" }
