* stand-in just inside the 10% limit, 1600 ohm up and 1755.2 ohm down (9.7%)
.subckt egret_clkbuf_x4 A X VDD VSS
SUP X VDD A VSS pull_up
SDOWN X VSS VDD A pull_down
.model pull_up sw vt={vdd/2} vh=0 ron=1600 roff=1e12
.model pull_down sw vt={vdd/2} vh=0 ron=1755.2 roff=1e12
.ends
