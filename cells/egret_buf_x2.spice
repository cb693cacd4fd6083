* egret_buf_x2
.subckt egret_buf_x2 A X VDD VSS
XMN0 N1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP0 N1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN1 X N1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XMP1 X N1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends
