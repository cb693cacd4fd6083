* egret_inv_x1 with its PMOS line cut short
.subckt egret_inv_x1 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP Y A VDD
.ends
