* low level 1 mV inside the hold limit
.subckt egret_c2_x1 A B Q VDD VSS
XM A B Q VDD VSS c2_model lo=0.119
.ends
.include cells/c2_model.spice
