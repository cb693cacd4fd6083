* egret_inv_x1 with an NMOS model that the kit lacks
.subckt egret_inv_x1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos_nokit w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends egret_inv_x1
