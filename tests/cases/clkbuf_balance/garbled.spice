* stand-in whose pull-up switch line is cut short
.subckt egret_clkbuf_x4 A X VDD VSS
SUP X VDD A
SDOWN X VSS VDD A pull_down
.model pull_down sw vt={vdd/2} vh=0 ron=1600 roff=1e12
.ends
