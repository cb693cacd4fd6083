* AND gate in place of the C-element
.subckt egret_c2_x1 A B Q VDD VSS
XM A B Q VDD VSS c2_model kind=1
.ends
.include cells/c2_model.spice
