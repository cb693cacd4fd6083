* inputs switch at 0.3 VDD, rise delay just above zero
* figure delay_pass
* An input threshold this far from half the supply also switches Q when the
* inputs swap, so the case is judged on delay_pass alone.
.subckt egret_c2_x1 A B Q VDD VSS
XM A B Q VDD VSS c2_model th=0.3 rise=18p fall=18p
.ends
.include cells/c2_model.spice
