* fall delay just past the 500 ps limit, rise delay short
.subckt egret_c2_x1 A B Q VDD VSS
XM A B Q VDD VSS c2_model rise=100p fall=498p
.ends
.include cells/c2_model.spice
