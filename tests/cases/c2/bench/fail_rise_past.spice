* rise delay just past the 500 ps limit, fall delay short
.subckt egret_c2_x1 A B Q VDD VSS
XM A B Q VDD VSS c2_model rise=498p fall=100p
.ends
.include cells/c2_model.spice
