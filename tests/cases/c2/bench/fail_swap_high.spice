* dip while the inputs swap with Q high
.subckt egret_c2_x1 A B Q VDD VSS
XM A B Q VDD VSS c2_model glitch=-0.2 glitch_at=49n
.ends
.include cells/c2_model.spice
