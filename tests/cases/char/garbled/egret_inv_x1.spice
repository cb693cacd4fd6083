* egret_inv_x1 whose subcircuit line names another cell
.subckt egret_inv_x2 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends egret_inv_x2
