* high level 1 mV past the hold limit
.subckt egret_c2_x1 A B Q VDD VSS
XM A B Q VDD VSS c2_model hi=1.079
.ends
.include cells/c2_model.spice
