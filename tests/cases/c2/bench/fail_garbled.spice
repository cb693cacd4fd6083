* C-element schematic cut off inside a device line
.subckt egret_c2_x1 A B Q VDD VSS
XMNA1 ZN A N1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMNB1 N1 B
