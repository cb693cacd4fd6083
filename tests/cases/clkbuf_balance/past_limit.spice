* stand-in just past the 10% limit, 1764.8 ohm up and 1600 ohm down (10.3%)
.subckt egret_clkbuf_x4 A X VDD VSS
SUP X VDD A VSS pull_up
SDOWN X VSS VDD A pull_down
.model pull_up sw vt={vdd/2} vh=0 ron=1764.8 roff=1e12
.model pull_down sw vt={vdd/2} vh=0 ron=1600 roff=1e12
.ends
