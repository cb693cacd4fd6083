* ideal C-element
.subckt egret_c2_x1 A B Q VDD VSS
XM A B Q VDD VSS c2_model
.ends
.include cells/c2_model.spice
