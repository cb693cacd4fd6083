* delays just inside the 500 ps limit
.subckt egret_c2_x1 A B Q VDD VSS
XM A B Q VDD VSS c2_model rise=496p fall=496p
.ends
.include cells/c2_model.spice
