* stand-in that inverts, 1600 ohm both ways
.subckt egret_clkbuf_x4 A X VDD VSS
SUP X VDD VDD A pull_up
SDOWN X VSS A VSS pull_down
.model pull_up sw vt={vdd/2} vh=0 ron=1600 roff=1e12
.model pull_down sw vt={vdd/2} vh=0 ron=1600 roff=1e12
.ends
