* stand-in whose output is held at VSS
.subckt egret_clkbuf_x4 A X VDD VSS
RHOLD X VSS 1000
.ends
